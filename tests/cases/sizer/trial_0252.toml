# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 252
batch = 15
seed = 1
tier = 2
area_um2 = 5.929
width_nm = 5390
height_nm = 1100
deck = 3
place = 0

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
hold_snm0 = -3.1703622004138015
hold_snm1 = -0.442196967495063
read_held0 = -7.999974722090655
read_held1 = -7.965792580457226
write_t0 = -0.9840959610941705
write_t1 = -0.9847587815824437
halfselect_held1 = -7.96579258048555
halfselect_duty = -0.5106296268701549
write_read_16x2 = -2.975019759053977

[nominal]

[nominal.tt]
write0_ns = 0.4319496130888041
write0_margin_mv = 420.8353350049248
write0_held_mv = 799.9998200482829
write1_ns = 0.6278845727229481
write1_margin_mv = 424.30654854435113
write1_held_mv = 799.8247145985586
margin_mv = 420.8353350049248
read0_ns = 3.4343694908888267
read_held0_mv = 799.9998200537623
read_q0_mv = 51.35434299104769
read_held1_mv = 799.8247145890376
read_q1_mv = 799.9999854045709
halfselect_qb_mv = 81.66578702266384
halfselect_duty_max = 0.9994635907933116
halfselect_held1_mv = 799.8247145971909
snm0_mv = 449.6836539873941
snm1_mv = 230.72063901822645
leak_q1_pa = 0.027010123495918952
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.875398538794356

[nominal.ss]
write0_ns = 0.605007959153328
write0_margin_mv = 419.1377873857179
write0_held_mv = 799.9998163255383
write1_ns = 0.7127861478001023
write1_margin_mv = 423.4526659469937
write1_held_mv = 799.6360237824906
margin_mv = 419.1377873857179
read0_ns = 4.84522853696798
read_held0_mv = 799.9998163318178
read_q0_mv = 49.99226819552294
read_held1_mv = 799.6360237053601
read_q1_mv = 799.9999769745533
halfselect_qb_mv = 81.13286825007994
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6360237186417
snm0_mv = 449.521806277875
snm1_mv = 249.39818074116997
leak_q1_pa = 0.017843846119555626
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.706247329261678

[nominal.ff]
write0_ns = 0.3230231597190034
write0_margin_mv = 420.86786933441397
write0_held_mv = 799.999809458387
write1_ns = 0.5853712188986435
write1_margin_mv = 410.5700770976837
write1_held_mv = 799.7760750188811
margin_mv = 410.5700770976837
read0_ns = 2.4270602754951938
read_held0_mv = 799.9998094633833
read_q0_mv = 52.454817618089706
read_held1_mv = 799.7760750324419
read_q1_mv = 799.9999898679716
halfselect_qb_mv = 83.29728277266562
halfselect_duty_max = 0.998297918587923
halfselect_held1_mv = 799.7760750384718
snm0_mv = 442.49787408596495
snm1_mv = 200.0204829775075
leak_q1_pa = 0.044256731270808924
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.1392838172866964

[nominal.sf]
write0_ns = 0.25942055243925566
write0_margin_mv = 421.18497099087324
write0_held_mv = 799.9974721584404
write1_ns = 0.5659991747592841
write1_margin_mv = 423.38595349118646
write1_held_mv = 799.962974457505
margin_mv = 421.18497099087324
read0_ns = 1.71453876935405
read_held0_mv = 799.9974722090654
read_q0_mv = 36.55437705674938
read_held1_mv = 799.9629741176017
read_q1_mv = 799.9995702374435
halfselect_qb_mv = 81.53902653173796
halfselect_duty_max = 0.9993516728281975
halfselect_held1_mv = 799.9629744110006
snm0_mv = 389.6032899997325
snm1_mv = 220.9828270275591
leak_q1_pa = 0.14901973089708107
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27634335477972005

[nominal.fs]
write0_ns = 0.7952019452914723
write0_margin_mv = 413.94379736968017
write0_held_mv = 799.9999868463412
write1_ns = 0.7620609208778149
write1_margin_mv = 397.5019759053977
write1_held_mv = 796.5792581698519
margin_mv = 397.5019759053977
read0_ns = 7.671610117371358
read_held0_mv = 799.9999868466327
read_q0_mv = 52.45218855356476
read_held1_mv = 796.5792580457226
read_q1_mv = 799.9999990399045
halfselect_qb_mv = 112.66694819819828
halfselect_duty_max = 0.9629629626870155
halfselect_held1_mv = 796.579258048555
snm0_mv = 377.03622004138015
snm1_mv = 104.2196967495063
leak_q1_pa = 0.014382418489201215
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.061638940447392154

[fault_snm1_mv]
tt = 153.94686232047897
ss = 192.0691609577114
ff = 109.36223035513697
sf = 210.60989274615753
fs = 14.691611282872561
