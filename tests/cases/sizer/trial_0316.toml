# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 316
batch = 19
seed = 1
tier = 2
area_um2 = 5.759399999999999
width_nm = 4965
height_nm = 1160
deck = 2
place = 2

[point]
left_type = "nfet_01v8"
w_left = 510
l1 = 185
l2 = 310
l3 = 285
l4 = 160
l5 = 200
w3 = 470
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 439.39990960650766
misses = 0
mean = 458.90640469462124
sigma = 11.363170762952

[screen.rows."hold_snm1@ss"]
worst = 195.9076742161292
misses = 0
mean = 227.76117031851524
sigma = 11.838111387280247

[screen.rows."read_held0@ss"]
worst = 799.999712297978
misses = 0
mean = 799.9998561115377
sigma = 5.2260034384599746e-05

[screen.rows."read_held1@ss"]
worst = 798.1416879342548
misses = 0
mean = 798.9387291999305
sigma = 0.36185742874897064

[screen.rows."write_t0@ss"]
worst = 0.8681520561409588
misses = 0
mean = 0.6683356208807388
sigma = 0.09261548466974119

[screen.rows."write_t1@ss"]
worst = 0.9121446426331374
misses = 0
mean = 0.8277258734683924
sigma = 0.0500317815096961

[screen.rows."halfselect_held1@ss"]
worst = 798.1416879967028
misses = 0
mean = 798.9387292298799
sigma = 0.36185742526098025

[screen.rows."halfselect_duty@ss"]
worst = 0.9923857860267162
misses = 0
mean = 0.9970309350561971
sigma = 0.001570635424391665
edge = 0.9923190287830221

[screen.rows."write_read_16x2@ss"]
worst = 416.11132614857945
misses = 0
mean = 417.1138025397665
sigma = 0.4774718057489361
read0_ns_mean = 7.309647412219493
read0_ns_sigma = 2.698815975673442
edge = 15.406095339239819

[violations]
hold_snm0 = -3.0566313101911526
hold_snm1 = -0.3291005394245582
read_held0 = -7.999944405692731
read_held1 = -7.942466768655684
write_t0 = -0.9830415886271011
write_t1 = -0.9820357631043711
halfselect_held1 = -7.942466780022383
halfselect_duty = -0.33976288227736906
write_read_16x2 = -2.964433939224073

[nominal]

[nominal.tt]
write0_ns = 0.434983458272038
write0_margin_mv = 418.65788455949524
write0_held_mv = 799.9997403547407
write1_ns = 0.6397446107534961
write1_margin_mv = 425.0054477084193
write1_held_mv = 799.745388313916
margin_mv = 418.65788455949524
read0_ns = 3.7065976230535256
read_held0_mv = 799.9997403654157
read_q0_mv = 59.810048770178874
read_held1_mv = 799.7453881939481
read_q1_mv = 799.9999509388979
halfselect_qb_mv = 102.47691395937726
halfselect_duty_max = 0.9985172003507614
halfselect_held1_mv = 799.7453882406376
snm0_mv = 464.6845098821323
snm1_mv = 219.92260140788628
leak_q1_pa = 0.04320415553094037
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 1.4001883371516115

[nominal.ss]
write0_ns = 0.6409746388852895
write0_margin_mv = 417.1187407540353
write0_held_mv = 799.9998464133748
write1_ns = 0.8048774265016476
write1_margin_mv = 424.4087805305272
write1_held_mv = 799.1351488039984
margin_mv = 417.1187407540353
read0_ns = 6.149424392103185
read_held0_mv = 799.9998464204717
read_q0_mv = 57.76482257061123
read_held1_mv = 799.1351487189773
read_q1_mv = 799.9999760513642
halfselect_qb_mv = 100.57142857142864
halfselect_duty_max = 0.9981992794200778
halfselect_held1_mv = 799.1351487363984
snm0_mv = 458.51636512064437
snm1_mv = 231.83336576990783
leak_q1_pa = 0.011692903589821668
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 1.7733491186529862

[nominal.ff]
write0_ns = 0.29594033593169833
write0_margin_mv = 418.22525867512644
write0_held_mv = 799.9994390638803
write1_ns = 0.571689808307255
write1_margin_mv = 410.0337889419211
write1_held_mv = 799.809165917875
margin_mv = 410.0337889419211
read0_ns = 2.402394923913164
read_held0_mv = 799.9994390851746
read_q0_mv = 62.17349623695454
read_held1_mv = 799.8091658200822
read_q1_mv = 799.9998408562934
halfselect_qb_mv = 108.29308211763501
halfselect_duty_max = 0.998176452703774
halfselect_held1_mv = 799.8091659736209
snm0_mv = 468.584831229507
snm1_mv = 206.07675930700523
leak_q1_pa = 0.2751952311863537
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.8660978732348613

[nominal.sf]
write0_ns = 0.25036125173111046
write0_margin_mv = 418.49987626909547
write0_held_mv = 799.9944403952629
write1_ns = 0.554785772596901
write1_margin_mv = 423.9152252866402
write1_held_mv = 799.9619312531129
margin_mv = 418.49987626909547
read0_ns = 1.6880221268912408
read_held0_mv = 799.9944405692731
read_q0_mv = 45.298242654300694
read_held1_mv = 799.9619307467444
read_q1_mv = 799.9981043076498
halfselect_qb_mv = 102.36723878491496
halfselect_duty_max = 0.9956442778930068
halfselect_held1_mv = 799.9619328437834
snm0_mv = 365.66313101911527
snm1_mv = 192.0212233912483
leak_q1_pa = 0.37959717834323836
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.7039244389730871

[nominal.fs]
write0_ns = 0.8479205686449465
write0_margin_mv = 410.0044273135369
write0_held_mv = 799.9999873071396
write1_ns = 0.8982118447814429
write1_margin_mv = 396.44339392240727
write1_held_mv = 794.2466712448713
margin_mv = 396.44339392240727
read0_ns = 10.116143508142429
read_held0_mv = 799.9999873075486
read_q0_mv = 62.210345862479606
read_held1_mv = 794.2466768655684
read_q1_mv = 799.99999770642
halfselect_qb_mv = 169.4089506172841
halfselect_duty_max = 0.945876288227737
halfselect_held1_mv = 794.2466780022384
snm0_mv = 407.6819610455676
snm1_mv = 92.91005394245582
leak_q1_pa = 0.013854802721757764
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.05937795058993212

[fault_snm1_mv]
tt = 117.53487090796841
ss = 48.37076214405511
ff = 99.9764937558753
sf = 183.8822604751243
fs = 3.4321969932033933e-07
