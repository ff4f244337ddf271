# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 77
batch = 4
seed = 1
tier = 2
area_um2 = 6.925199999999999
width_nm = 5970
height_nm = 1160
deck = 2
place = 3
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 150
l2 = 260
l3 = 340
l4 = 150
l5 = 195
w3 = 900
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 435.8606462753966
misses = 0
mean = 456.9092944040798
sigma = 10.36465312109572

[screen.rows."hold_snm1@ss"]
worst = 196.39720126115785
misses = 0
mean = 219.46095444048862
sigma = 10.138602527745947

[screen.rows."read_held0@ss"]
worst = 799.999504924519
misses = 0
mean = 799.9997300077679
sigma = 8.67726820361115e-05

[screen.rows."read_held1@ss"]
worst = 799.0342126464785
misses = 0
mean = 799.407765255971
sigma = 0.1736463652302197

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.775500744404055
sigma = 19.856964300052304

[screen.rows."write_t1@ss"]
worst = 0.8869909797370781
misses = 0
mean = 0.8075913355132757
sigma = 0.04599290735401999

[screen.rows."halfselect_held1@ss"]
worst = 799.0342128345683
misses = 0
mean = 799.4077653681886
sigma = 0.17364636367687697

[screen.rows."halfselect_duty@ss"]
worst = 0.9957874268293381
misses = 0
mean = 0.9980882996848474
sigma = 0.0008400941566406048
edge = 0.9955680172149255

[screen.rows."write_read_16x2@ss"]
worst = 84.24627179848592
misses = 1
mean = 401.3800472571438
sigma = 68.74804803765569

[violations]
hold_snm0 = -2.8740446492200995
hold_snm1 = -0.54017461226651
read_held0 = -7.999887420551301
read_held1 = -7.967924551555998
write_t0 = -0.9800353996281718
write_t1 = -0.9823420721507108
halfselect_held1 = -7.96792455195632
halfselect_duty = -0.6193390180766578
write_read_16x2 = -2.974448168195828

[nominal]

[nominal.tt]
write0_ns = 0.49500049944580127
write0_margin_mv = 419.653095425795
write0_held_mv = 799.9993980829246
write1_ns = 0.6318953788654511
write1_margin_mv = 427.2441525668096
write1_held_mv = 799.8594733642628
margin_mv = 419.653095425795
read0_ns = 4.087786834017649
read_held0_mv = 799.9993981066165
read_q0_mv = 58.41240214493815
read_held1_mv = 799.859472896574
read_q1_mv = 799.9998760972829
halfselect_qb_mv = 110.30057189773798
halfselect_duty_max = 0.9982180520892143
halfselect_held1_mv = 799.8594730488098
snm0_mv = 460.16803197057345
snm1_mv = 214.56323403194165
leak_q1_pa = 0.0618259783646824
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 2.0038091222151944

[nominal.ss]
write0_ns = 0.696753091798378
write0_margin_mv = 417.8971831716452
write0_held_mv = 799.9997124670556
write1_ns = 0.7858091724778973
write1_margin_mv = 426.5414465262883
write1_held_mv = 799.5000894607964
margin_mv = 417.8971831716452
read0_ns = 7.147280131669092
read_held0_mv = 799.9997124817248
read_q0_mv = 59.43208796884032
read_held1_mv = 799.5000815302587
read_q1_mv = 799.9999224224557
halfselect_qb_mv = 103.00842051543769
halfselect_duty_max = 0.9983388697728515
halfselect_held1_mv = 799.5000816077115
snm0_mv = 455.2944396583309
snm1_mv = 221.69905040844546
leak_q1_pa = 0.01867256349541435
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.8318863456985004

[nominal.ff]
write0_ns = 0.35269656443500885
write0_margin_mv = 419.7908919555127
write0_held_mv = 799.9981092091605
write1_ns = 0.557197485459838
write1_margin_mv = 411.64859750707285
write1_held_mv = 799.8561099622547
margin_mv = 411.64859750707285
read0_ns = 2.812106745016351
read_held0_mv = 799.9981092726624
read_q0_mv = 57.98891115619842
read_held1_mv = 799.8561097131353
read_q1_mv = 799.9996664194138
halfselect_qb_mv = 123.4214062780081
halfselect_duty_max = 0.9970326609909534
halfselect_held1_mv = 799.8561101716405
snm0_mv = 459.3173001584638
snm1_mv = 204.4085567014959
leak_q1_pa = 0.3502139984262742
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 1.1021918582273504

[nominal.sf]
write0_ns = 0.28132817276697253
write0_margin_mv = 419.53743968520035
write0_held_mv = 799.988741722865
write1_ns = 0.5490242106004217
write1_margin_mv = 426.4452210639875
write1_held_mv = 799.9749310594091
margin_mv = 419.53743968520035
read0_ns = 2.0802083710540984
read_held0_mv = 799.98874205513
read_q0_mv = 44.30347978671085
read_held1_mv = 799.9749291690879
read_q1_mv = 799.996667681522
halfselect_qb_mv = 110.72431627196342
halfselect_duty_max = 0.9903848310932517
halfselect_held1_mv = 799.9749340992521
snm0_mv = 347.40446492200994
snm1_mv = 175.95843234172384
leak_q1_pa = 0.41229910111018064
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.7645706785777188

[nominal.fs]
write0_ns = 0.9982300185914124
write0_margin_mv = 411.84797770094866
write0_held_mv = 799.9999684251464
write1_ns = 0.8828963924644597
write1_margin_mv = 397.4448168195828
write1_held_mv = 796.7924562154724
margin_mv = 397.4448168195828
read0_ns = 12.426126620944842
read_held0_mv = 799.999968426254
read_q0_mv = 65.80547777575102
read_held1_mv = 796.7924551555998
read_q1_mv = 799.9999934187584
halfselect_qb_mv = 126.96568457539004
halfselect_duty_max = 0.9738339018076658
halfselect_held1_mv = 796.792455195632
snm0_mv = 448.94379395138316
snm1_mv = 114.017461226651
leak_q1_pa = 0.018371805812766873
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07873660850364665

[fault_snm1_mv]
tt = 129.00557610538772
ss = 134.3728845110475
ff = 119.42794402805443
sf = 168.19848610229144
fs = 4.286113758152986e-07
