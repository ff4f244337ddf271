# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 59
batch = 3
seed = 1
tier = 1
area_um2 = 7.4176
width_nm = 6080
height_nm = 1220
deck = 2
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 345
l2 = 310
l3 = 275
l4 = 285
l5 = 235
w3 = 1190
w5 = 740

[violations]
hold_snm0 = -2.796922412369776
hold_snm1 = -0.9817693122911899
read_held0 = -7.999925090930098
read_held1 = -7.983597312546563
write_t0 = 0.96
write_t1 = -0.9847424180263218
halfselect_held1 = -7.983597312763615
halfselect_duty = -0.8084160061031576
write_read_16x2 = 1.5837048724339888

[nominal]

[nominal.tt]
write0_ns = 0.27032760023135616
write0_margin_mv = 420.3993029185797
write0_held_mv = 799.9994848827482
write1_ns = 0.634233648673515
write1_margin_mv = 426.79059656683114
write1_held_mv = 799.8906611603992
margin_mv = 420.3993029185797
read0_ns = 1.80114631008324
read_held0_mv = 799.9994849226451
read_q0_mv = 78.28195763161561
read_held1_mv = 799.8906607753255
read_q1_mv = 799.9995989406616
halfselect_qb_mv = 79.58806303165534
halfselect_duty_max = 0.999132932163775
halfselect_held1_mv = 799.8906610512071
snm0_mv = 459.25139707121275
snm1_mv = 208.73921225106858
leak_q1_pa = 0.38146048819687195
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 12.363314358001265

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -58.370487243398884
write0_held_mv = 799.9994539051602
write1_ns = 0.6191397884991545
write1_margin_mv = 426.20593966577826
write1_held_mv = 799.7599581146884
margin_mv = -58.370487243398884
read0_ns = 42.125000000000014
read_held0_mv = 799.9994539105105
read_q0_mv = 64.83302842073537
read_held1_mv = 799.7599577487381
read_q1_mv = 799.9996441919149
halfselect_qb_mv = 79.10688940275901
halfselect_duty_max = 0.9993293983861804
halfselect_held1_mv = 799.7599580097128
snm0_mv = 435.5613161762631
snm1_mv = 207.78006794408228
leak_q1_pa = 0.13640195743735983
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 20.69254428526785

[nominal.ff]
write0_ns = 0.19411117048578141
write0_margin_mv = 419.46215760320973
write0_held_mv = 799.9994795767176
write1_ns = 0.5808313696437892
write1_margin_mv = 411.294301074545
write1_held_mv = 799.855212950902
margin_mv = 411.294301074545
read0_ns = 1.3264027639242641
read_held0_mv = 799.9994796198631
read_q0_mv = 89.26771818137415
read_held1_mv = 799.8552125883652
read_q1_mv = 799.9995086314419
halfselect_qb_mv = 80.45416013430088
halfselect_duty_max = 0.9987883949652314
halfselect_held1_mv = 799.8552129057391
snm0_mv = 482.45569301286014
snm1_mv = 206.52454245848952
leak_q1_pa = 1.0670533467233012
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 3.358224157315831

[nominal.sf]
write0_ns = 0.16855100493634012
write0_margin_mv = 424.91313659734936
write0_held_mv = 799.9925088587687
write1_ns = 0.48751782285005163
write1_margin_mv = 425.8482772959263
write1_held_mv = 799.9675250043185
margin_mv = 424.91313659734936
read0_ns = 8.509536055197117
read_held0_mv = 799.9925090930099
read_q0_mv = 41.44922879462021
read_held1_mv = 799.9675203810849
read_q1_mv = 799.9936479593797
halfselect_qb_mv = 79.81739644228796
halfselect_duty_max = 0.9949140222743154
halfselect_held1_mv = 799.9675255178043
snm0_mv = 339.6922412369776
snm1_mv = 159.96841485873182
leak_q1_pa = 1.5777808747008404
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.9258344909033993

[nominal.fs]
write0_ns = 0.4415860395502378
write0_margin_mv = 417.3186582145017
write0_held_mv = 799.9999637977874
write1_ns = 0.7628790986839107
write1_margin_mv = 397.03350889515696
write1_held_mv = 798.3597316803992
margin_mv = 397.03350889515696
read0_ns = 2.5368363624008765
read_held0_mv = 799.9999637991932
read_q0_mv = 65.9494064192841
read_held1_mv = 798.3597312546564
read_q1_mv = 799.9999715838984
halfselect_qb_mv = 83.88590248334349
halfselect_duty_max = 0.9927416006103158
halfselect_held1_mv = 798.3597312763615
snm0_mv = 496.54404339048716
snm1_mv = 158.176931229119
leak_q1_pa = 0.10001504832657382
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.4286375430275004

[fault_snm1_mv]
tt = 181.79372750919313
ss = 191.79400848965014
ff = 161.62545006676987
sf = 157.7312970541491
fs = 70.37875204947838
