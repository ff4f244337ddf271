# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 143
batch = 8
seed = 1
tier = 1
area_um2 = 5.677650000000001
width_nm = 5115
height_nm = 1110
deck = 3
place = 3
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8"
w_left = 740
l1 = 280
l2 = 270
l3 = 215
l4 = 235
l5 = 180
w3 = 445
w5 = 740

[violations]
hold_snm0 = -3.3773320338444837
hold_snm1 = -0.08958736655333155
read_held0 = -7.999969694183691
read_held1 = -7.929396379911379
write_t0 = -0.9845759176597081
write_t1 = -0.9843072517671803
halfselect_held1 = 7.9999998746949
halfselect_duty = 0.25258169794082685
write_read_16x2 = -2.978780342840099

[nominal]

[nominal.tt]
write0_ns = 0.4047252687247713
write0_margin_mv = 418.2035853867417
write0_held_mv = 799.9998155499061
write1_ns = 0.6317929007772989
write1_margin_mv = 422.2780832294463
write1_held_mv = 799.8217160733016
margin_mv = 418.2035853867417
read0_ns = 3.515941207256091
read_held0_mv = 799.999815555406
read_q0_mv = 52.51834642772868
read_held1_mv = 799.8217160429205
read_q1_mv = 799.9999634768586
halfselect_qb_mv = 83.6245071463776
halfselect_duty_max = 0.9993518274277449
halfselect_held1_mv = 799.8217160647768
snm0_mv = 467.4726191712835
snm1_mv = 212.77465287754134
leak_q1_pa = 0.06251639830812117
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 2.0260578078552904

[nominal.ss]
write0_ns = 0.5711964158672664
write0_margin_mv = 416.611910726383
write0_held_mv = 799.9998301401316
write1_ns = 0.7242777732478345
write1_margin_mv = 421.33142217052034
write1_held_mv = 799.6066417007613
margin_mv = 416.611910726383
read0_ns = 4.471851549112699
read_held0_mv = 799.9998301447774
read_q0_mv = 48.040806550062456
read_held1_mv = 799.6066415142358
read_q1_mv = 799.9999478816503
halfselect_qb_mv = 82.42715690347603
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6066415432406
snm0_mv = 470.2302981243574
snm1_mv = 233.77595821249162
leak_q1_pa = 0.03623165135968609
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 5.494902657195475

[nominal.ff]
write0_ns = 0.2862611980747989
write0_margin_mv = 418.21901506178375
write0_held_mv = 799.9997756857098
write1_ns = 0.5831172243337477
write1_margin_mv = 410.10395336563255
write1_held_mv = 799.7304002313359
margin_mv = 410.10395336563255
read0_ns = 2.5952425644927786
read_held0_mv = 799.9997756918076
read_q0_mv = 56.56541496282806
read_held1_mv = 799.7304001967946
read_q1_mv = 799.9999726659553
halfselect_qb_mv = 86.19812880899158
halfselect_duty_max = 0.9969490617513657
halfselect_held1_mv = 799.7304002127371
snm0_mv = 456.17051534096123
snm1_mv = 182.50353210662485
leak_q1_pa = 0.1128511346870642
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.3551626243738655

[nominal.sf]
write0_ns = 0.22955073269148407
write0_margin_mv = 418.8727407513656
write0_held_mv = 799.9969693469453
write1_ns = 0.5635584236210889
write1_margin_mv = 421.1984682970724
write1_held_mv = 799.9672307802832
margin_mv = 418.8727407513656
read0_ns = 1.9372235079753324
read_held0_mv = 799.9969694183691
read_q0_mv = 42.61578997664514
read_held1_mv = 799.9672302533123
read_q1_mv = 799.9992758227736
halfselect_qb_mv = 83.47850452781377
halfselect_duty_max = 0.9993133097887039
halfselect_held1_mv = 799.9672307309631
snm0_mv = 397.8915316643738
snm1_mv = 218.17361230995812
leak_q1_pa = 0.2488289522345477
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.4614303556507396

[nominal.fs]
write0_ns = 0.7712041170145962
write0_margin_mv = 411.3648802092614
write0_held_mv = 799.9999874694992
write1_ns = 0.7846374116409862
write1_margin_mv = 397.8780342840099
write1_held_mv = 792.9396383424876
margin_mv = 397.8780342840099
read0_ns = 7.046702440818791
read_held0_mv = 799.9999874696387
read_q0_mv = 42.917345475912775
read_held1_mv = 792.9396379911379
read_q1_mv = 799.9999970054076
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.8866418302059174
halfselect_held1_mv = -799.9999874694901
snm0_mv = 397.73320338444836
snm1_mv = 68.95873665533315
leak_q1_pa = 0.03551672844714915
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.15221512635030146

[fault_snm1_mv]
tt = 125.82291102461646
ss = 171.57542563353363
ff = 77.28452790268577
sf = 205.40277520483494
fs = 3.956610229542462e-07
