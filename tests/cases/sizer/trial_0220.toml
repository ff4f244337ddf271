# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 220
batch = 13
seed = 1
tier = 1
area_um2 = 5.90235
width_nm = 5415
height_nm = 1090
deck = 3
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 310
l3 = 215
l4 = 160
l5 = 270
w3 = 470
w5 = 1035

[violations]
hold_snm0 = -2.242812282790493
hold_snm1 = -1.4699832977342664
read_held0 = -7.9997328383292485
read_held1 = -7.982018619490629
write_t0 = 0.96
write_t1 = -0.9832258264662227
halfselect_held1 = -7.98201861949898
halfselect_duty = -0.8664766763746734
write_read_16x2 = 3.791619419946594

[nominal]

[nominal.tt]
write0_ns = 0.44929105801694647
write0_margin_mv = 420.42633405941365
write0_held_mv = 799.9986756097651
write1_ns = 0.6270592889036237
write1_margin_mv = 424.53732643867994
write1_held_mv = 799.8576004502371
margin_mv = 420.42633405941365
read0_ns = 4.333115260535948
read_held0_mv = 799.99867567254
read_q0_mv = 51.68848650020359
read_held1_mv = 799.8576004351323
read_q1_mv = 799.9999848329456
halfselect_qb_mv = 103.19561675085555
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8576004486133
snm0_mv = 392.6714939809999
snm1_mv = 284.6709600752858
leak_q1_pa = 0.026747099992025306
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8669226832722049

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -279.1619419946594
write0_held_mv = 799.9992230550486
write1_ns = 0.6295709509384722
write1_margin_mv = 423.7019448037298
write1_held_mv = 799.5062279885784
margin_mv = -279.1619419946594
read0_ns = 42.125000000000014
read_held0_mv = 799.9992226951135
read_q0_mv = 50.34001904321717
read_held1_mv = 799.5062278738076
read_q1_mv = 799.9999760552806
halfselect_qb_mv = 98.23371886121005
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5062278919308
snm0_mv = 399.02171367037187
snm1_mv = 275.19651975229357
leak_q1_pa = 0.01786466960036033
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.7101184894424755

[nominal.ff]
write0_ns = 0.3227111758568757
write0_margin_mv = 420.4535349528892
write0_held_mv = 799.9970406712696
write1_ns = 0.5664386060929445
write1_margin_mv = 410.5702668187344
write1_held_mv = 799.870710384383
margin_mv = 410.5702668187344
read0_ns = 2.4076169562445386
read_held0_mv = 799.9970407855959
read_q0_mv = 52.7481344173969
read_held1_mv = 799.8707103774581
read_q1_mv = 799.9999894925046
halfselect_qb_mv = 111.74618891230831
halfselect_duty_max = 0.9999060286208987
halfselect_held1_mv = 799.8707103890669
snm0_mv = 381.662228983733
snm1_mv = 291.94369927690667
leak_q1_pa = 0.04229302870818101
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13310369550443343

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = 34.07867075459492
write0_held_mv = 799.9732864941213
write1_ns = 0.4220561883626033
write1_margin_mv = 423.6492449475304
write1_held_mv = 799.9737479747764
margin_mv = 34.07867075459492
read0_ns = 42.125000000000014
read_held0_mv = 799.9732838329248
read_q0_mv = 37.05399209683918
read_held1_mv = 799.9737477791099
read_q1_mv = 799.9995664612195
halfselect_qb_mv = 103.6727610455089
halfselect_duty_max = 0.9985476676374674
halfselect_held1_mv = 799.9737482595177
snm0_mv = 284.2812282790493
snm1_mv = 224.47856749998203
leak_q1_pa = 0.14897158756143475
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27625268884979054

[nominal.fs]
write0_ns = 0.8453393597891665
write0_margin_mv = 413.57435604654904
write0_held_mv = 799.9999325070137
write1_ns = 0.8387086766888672
write1_margin_mv = 397.40653348273923
write1_held_mv = 798.201861966027
margin_mv = 397.40653348273923
read0_ns = 7.528958911985228
read_held0_mv = 799.9999325092435
read_q0_mv = 52.12676669405598
read_held1_mv = 798.2018619490628
read_q1_mv = 799.9999990388985
halfselect_qb_mv = 105.71746031746041
halfselect_duty_max = 0.9995962856337428
halfselect_held1_mv = 798.201861949898
snm0_mv = 374.23089893782253
snm1_mv = 206.99832977342663
leak_q1_pa = 0.009382289205193918
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.04020981353124826

[fault_snm1_mv]
tt = 202.48926318715522
ss = 195.3559495734561
ff = 206.90465032390065
sf = 217.78793319587965
fs = 66.57747479774574
