# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 154
batch = 9
seed = 1
tier = 2
area_um2 = 5.929
width_nm = 5390
height_nm = 1100
deck = 2
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 325
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 431.7133361969509
misses = 0
mean = 449.3884502685615
sigma = 9.113197650002922

[screen.rows."hold_snm1@ss"]
worst = 220.71109955017516
misses = 0
mean = 246.90391760277967
sigma = 9.56300249806039

[screen.rows."read_held0@ss"]
worst = 799.9997085239886
misses = 0
mean = 799.9998256457733
sigma = 4.990693800835612e-05

[screen.rows."read_held1@ss"]
worst = 799.3622606531333
misses = 0
mean = 799.5823071247369
sigma = 0.10337346466667507

[screen.rows."write_t0@ss"]
worst = 0.7375646717578537
misses = 0
mean = 0.616967950431708
sigma = 0.055657267314750535

[screen.rows."write_t1@ss"]
worst = 0.7541522927480315
misses = 0
mean = 0.7206827574543583
sigma = 0.021404159124826422

[screen.rows."halfselect_held1@ss"]
worst = 799.3622606775834
misses = 0
mean = 799.5823071397227
sigma = 0.10337346483211907

[screen.rows."halfselect_duty@ss"]
worst = 0.9994199527427554
misses = 0
mean = 0.9999526096895958
sigma = 0.00013798858103371202
edge = 0.9995386439464946

[screen.rows."write_read_16x2@ss"]
worst = 418.20383418829397
misses = 0
mean = 419.13583145126483
sigma = 0.41735624340688554
read0_ns_mean = 5.791603703182587
read0_ns_sigma = 2.2800023992854306
edge = 12.63161090103888

[violations]
hold_snm0 = -3.1703621982835632
hold_snm1 = -0.44217828249505386
read_held0 = -7.999974722090655
read_held1 = -7.965792580457198
write_t0 = -0.9840959611069505
write_t1 = -0.9847587815894704
halfselect_held1 = -7.965792580485155
halfselect_duty = -0.5061319907605644
write_read_16x2 = -2.975019790553924

[nominal]

[nominal.tt]
write0_ns = 0.4319496131176592
write0_margin_mv = 420.8353350091167
write0_held_mv = 799.9998200483249
write1_ns = 0.6278845723110607
write1_margin_mv = 424.3060571661136
write1_held_mv = 799.8247145986071
margin_mv = 420.8353350091167
read0_ns = 3.434369491457687
read_held0_mv = 799.9998200538975
read_q0_mv = 51.35434299094732
read_held1_mv = 799.8247145891706
read_q1_mv = 799.9999854046525
halfselect_qb_mv = 81.66207075962545
halfselect_duty_max = 0.9994639502838254
halfselect_held1_mv = 799.824714597224
snm0_mv = 449.68366320531163
snm1_mv = 230.7198335747034
leak_q1_pa = 0.027006608754875927
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8753338393635265

[nominal.ss]
write0_ns = 0.605006298913926
write0_margin_mv = 419.1377873869076
write0_held_mv = 799.9998163255209
write1_ns = 0.7127861477872983
write1_margin_mv = 423.4526659203571
write1_held_mv = 799.6360237913422
margin_mv = 419.1377873869076
read0_ns = 4.845227776518271
read_held0_mv = 799.9998163316393
read_q0_mv = 49.992268195494745
read_held1_mv = 799.6360237131339
read_q1_mv = 799.9999769744503
halfselect_qb_mv = 81.13286825007994
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6360237267289
snm0_mv = 449.5218197095468
snm1_mv = 249.40129570252066
leak_q1_pa = 0.01784466671650442
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.7063272822941333

[nominal.ff]
write0_ns = 0.3230198312393444
write0_margin_mv = 420.86054397199274
write0_held_mv = 799.9998094583417
write1_ns = 0.5853712157006896
write1_margin_mv = 410.570067727126
write1_held_mv = 799.7760750188403
margin_mv = 410.570067727126
read0_ns = 2.4273555744479296
read_held0_mv = 799.9998094634014
read_q0_mv = 52.45481761817841
read_held1_mv = 799.77607503246
read_q1_mv = 799.9999898680335
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9982488779351115
halfselect_held1_mv = 799.7760750385532
snm0_mv = 442.4978738974579
snm1_mv = 200.02048376255775
leak_q1_pa = 0.044256048478685805
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13928166841825104

[nominal.sf]
write0_ns = 0.25942200549061134
write0_margin_mv = 421.18497058879893
write0_held_mv = 799.9974721580882
write1_ns = 0.5659991747465511
write1_margin_mv = 423.38595349152473
write1_held_mv = 799.962974458267
margin_mv = 421.18497058879893
read0_ns = 1.7145397942932021
read_held0_mv = 799.9974722090654
read_q0_mv = 36.55437705652262
read_held1_mv = 799.9629741175279
read_q1_mv = 799.999570237447
halfselect_qb_mv = 81.53902653173796
halfselect_duty_max = 0.9993516728281975
halfselect_held1_mv = 799.962974411082
snm0_mv = 389.60329112097133
snm1_mv = 220.98282703134527
leak_q1_pa = 0.14901968548031164
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2763432705585075

[nominal.fs]
write0_ns = 0.7952019446524758
write0_margin_mv = 413.9437975582829
write0_held_mv = 799.9999868464203
write1_ns = 0.7620609205264799
write1_margin_mv = 397.50197905539244
write1_held_mv = 796.5792581698763
margin_mv = 397.50197905539244
read0_ns = 7.671610087987332
read_held0_mv = 799.9999868465904
read_q0_mv = 52.45218855357231
read_held1_mv = 796.5792580457198
read_q1_mv = 799.9999990398971
halfselect_qb_mv = 112.61206030150763
halfselect_duty_max = 0.9625131990760565
halfselect_held1_mv = 796.5792580485155
snm0_mv = 377.0362198283563
snm1_mv = 104.21782824950539
leak_q1_pa = 0.014384760743668679
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.0616492078479187

[fault_snm1_mv]
tt = 153.946866887889
ss = 192.06916144035293
ff = 109.36223035513697
sf = 210.591052614843
fs = 14.688488250843664
