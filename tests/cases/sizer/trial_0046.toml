# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 46
batch = 2
seed = 1
tier = 2
area_um2 = 5.863600000000001
width_nm = 5480
height_nm = 1070
deck = 3
place = 2
refused = "tier 3 screen: write_t0@ss: 6 of 24 copies miss; write_read_16x2@ss: 6 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 665
l1 = 225
l2 = 260
l3 = 245
l4 = 220
l5 = 225
w3 = 595
w5 = 885

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 427.9477107426745
misses = 0
mean = 449.0846157909243
sigma = 10.534445862077188

[screen.rows."hold_snm1@ss"]
worst = 218.79860644843393
misses = 0
mean = 229.4783837338569
sigma = 6.2550315126087135

[screen.rows."read_held0@ss"]
worst = 799.9995346435783
misses = 0
mean = 799.9997040282176
sigma = 7.755743451592272e-05

[screen.rows."read_held1@ss"]
worst = 799.2198599421672
misses = 0
mean = 799.5285722373853
sigma = 0.12028799374668657

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 6
mean = 24.790158328390202
sigma = 43.17681323321646

[screen.rows."write_t1@ss"]
worst = 0.7385505197433986
misses = 0
mean = 0.6714252815544484
sigma = 0.033332881582341156

[screen.rows."halfselect_held1@ss"]
worst = 799.2198600632817
misses = 0
mean = 799.528572342683
sigma = 0.1202880278543673

[screen.rows."halfselect_duty@ss"]
worst = 0.9990157475695014
misses = 0
mean = 0.9994526877223203
sigma = 0.00029654375648254677
edge = 0.9985630564528727

[screen.rows."write_read_16x2@ss"]
worst = -178.32317192491308
misses = 6
mean = 286.563927559551
sigma = 205.6789147372794

[violations]
hold_snm0 = -2.9104177196466816
hold_snm1 = -0.7944109431050461
read_held0 = -7.999945272306875
read_held1 = -7.977184066173395
write_t0 = -0.9910011505698871
write_t1 = -0.985017588479512
halfselect_held1 = -7.9771840298916405
halfselect_duty = -0.7451975224018093
write_read_16x2 = -2.958146422324299

[nominal]

[nominal.tt]
write0_ns = 0.26146930930149814
write0_margin_mv = 417.94949931644476
write0_held_mv = 799.9996683814496
write1_ns = 0.6159907579037451
write1_margin_mv = 425.57137928529244
write1_held_mv = 799.8326449925313
margin_mv = 417.94949931644476
read0_ns = 1.6189569692840564
read_held0_mv = 799.9996684021991
read_q0_mv = 69.87923984831949
read_held1_mv = 799.8326447671178
read_q1_mv = 799.9997228121729
halfselect_qb_mv = 85.34149887650356
halfselect_duty_max = 0.9992218445986509
halfselect_held1_mv = 799.832644949018
snm0_mv = 463.6364224261493
snm1_mv = 226.11712071443984
leak_q1_pa = 0.2860474444116301
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 9.271323550082933

[nominal.ss]
write0_ns = 0.3844242533715416
write0_margin_mv = 418.68482857053067
write0_held_mv = 799.9997253493044
write1_ns = 0.6824968215302505
write1_margin_mv = 425.0967943842198
write1_held_mv = 799.5375801181193
margin_mv = 418.68482857053067
read0_ns = 15.001640826462108
read_held0_mv = 799.99972536624
read_q0_mv = 59.35303201554027
read_held1_mv = 799.5375800293256
read_q1_mv = 799.9998051286108
halfselect_qb_mv = 84.30822669104211
halfselect_duty_max = 0.9993406590074301
halfselect_held1_mv = 799.5375801569326
snm0_mv = 450.81334425339793
snm1_mv = 229.55954345639935
leak_q1_pa = 0.07656614058049183
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 11.615098684210526

[nominal.ff]
write0_ns = 0.18150674257632637
write0_margin_mv = 416.6778390306838
write0_held_mv = 799.9995657669076
write1_ns = 0.5569546152123621
write1_margin_mv = 409.69221081595606
write1_held_mv = 799.836856558147
margin_mv = 409.69221081595606
read0_ns = 1.1867795406919441
read_held0_mv = 799.9995657950656
read_q0_mv = 79.07134064603258
read_held1_mv = 799.8368562661102
read_q1_mv = 799.9995762331196
halfselect_qb_mv = 87.5554626874828
halfselect_duty_max = 0.9988951832056046
halfselect_held1_mv = 799.8368565385213
snm0_mv = 475.46565570693457
snm1_mv = 218.16184090776255
leak_q1_pa = 1.0972993347291293
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.453396481362687

[nominal.sf]
write0_ns = 0.1512859970512288
write0_margin_mv = 417.58650484860465
write0_held_mv = 799.9945271401745
write1_ns = 0.5249175863220188
write1_margin_mv = 424.7207716368433
write1_held_mv = 799.9588141484733
margin_mv = 417.58650484860465
read0_ns = 2.5178776605125393
read_held0_mv = 799.9945272306875
read_q0_mv = 29.957413234524253
read_held1_mv = 799.9588102423938
read_q1_mv = 799.9934701180958
halfselect_qb_mv = 85.45722712296744
halfselect_duty_max = 0.9958555456250906
halfselect_held1_mv = 799.9588151026625
snm0_mv = 351.04177196466816
snm1_mv = 173.17807021144418
leak_q1_pa = 1.6819273838258875
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.1189792985421882

[nominal.fs]
write0_ns = 0.4499424715056417
write0_margin_mv = 414.5899718479796
write0_held_mv = 799.9999793253306
write1_ns = 0.7491205760243957
write1_margin_mv = 395.8146422324299
write1_held_mv = 797.718403374298
margin_mv = 395.8146422324299
read0_ns = 2.6699518820216355
read_held0_mv = 799.9999793260248
read_q0_mv = 61.660647131837756
read_held1_mv = 797.7184066173395
read_q1_mv = 799.9999866157694
halfselect_qb_mv = 94.31490787269689
halfselect_duty_max = 0.986419752240181
halfselect_held1_mv = 797.718402989164
snm0_mv = 446.8520962198831
snm1_mv = 139.4410943105046
leak_q1_pa = 0.056265972783742235
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.24113989926212293

[fault_snm1_mv]
tt = 176.57449629725087
ss = 199.3405226776709
ff = 144.0636646665322
sf = 169.66161632798037
fs = 39.79671884318023
