# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 42
batch = 2
seed = 1
tier = 1
area_um2 = 7.3187500000000005
width_nm = 5855
height_nm = 1250
deck = 2
place = 2
refused = "tier 2 misses halfselect_duty, halfselect_held1, hold_snm1"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 225
l2 = 345
l3 = 340
l4 = 190
l5 = 165
w3 = 900
w5 = 1045

[violations]
hold_snm0 = -3.454603677986611
hold_snm1 = 0.04899410859254672
read_held0 = -7.999971619943441
read_held1 = -7.888136469780744
write_t0 = -0.9822645377784945
write_t1 = -0.9823969151734476
halfselect_held1 = 7.999999892807571
halfselect_duty = 0.8376644859611992
write_read_16x2 = -2.9820155486425977

[nominal]

[nominal.tt]
write0_ns = 0.49320412724112117
write0_margin_mv = 421.58677373690966
write0_held_mv = 799.9998328704891
write1_ns = 0.6493614121294229
write1_margin_mv = 425.9503305922491
write1_held_mv = 799.7722108398445
margin_mv = 421.58677373690966
read0_ns = 3.780726940194967
read_held0_mv = 799.9998328750003
read_q0_mv = 51.1188448931704
read_held1_mv = 799.7722089564385
read_q1_mv = 799.9999188419122
halfselect_qb_mv = 92.26067592908292
halfselect_duty_max = 0.9972111787647009
halfselect_held1_mv = 799.7722090289732
snm0_mv = 505.58138713188885
snm1_mv = 186.5171248234101
leak_q1_pa = 0.042185656010107486
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 1.3672377927079526

[nominal.ss]
write0_ns = 0.6817315713907686
write0_margin_mv = 419.72332425205235
write0_held_mv = 799.999871983382
write1_ns = 0.7620914797553553
write1_margin_mv = 425.0932432939357
write1_held_mv = 799.52863679038
margin_mv = 419.72332425205235
read0_ns = 5.097079182589837
read_held0_mv = 799.9998719868037
read_q0_mv = 48.31337366299815
read_held1_mv = 799.5286280562653
read_q1_mv = 799.9998887592483
halfselect_qb_mv = 89.39719109988961
halfselect_duty_max = 0.9984934078529477
halfselect_held1_mv = 799.5286281512128
snm0_mv = 498.9366801641832
snm1_mv = 198.77186083249012
leak_q1_pa = 0.0254230230617436
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.8557263832935953

[nominal.ff]
write0_ns = 0.3620675859583873
write0_margin_mv = 421.82486494320557
write0_held_mv = 799.9997702814835
write1_ns = 0.5972500054342902
write1_margin_mv = 411.86022941089715
write1_held_mv = 799.611947530937
margin_mv = 411.86022941089715
read0_ns = 2.7100691025421497
read_held0_mv = 799.999770287182
read_q0_mv = 53.71673789452578
read_held1_mv = 799.6119467913502
read_q1_mv = 799.9999328663739
halfselect_qb_mv = 97.45027083850441
halfselect_duty_max = 0.99367446731776
halfselect_held1_mv = 799.6119468602601
snm0_mv = 509.2558416767247
snm1_mv = 160.5919219112702
leak_q1_pa = 0.08029006661477511
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.25268843598702817

[nominal.sf]
write0_ns = 0.3109540692966899
write0_margin_mv = 422.0529418955663
write0_held_mv = 799.9971619173717
write1_ns = 0.5770278696395081
write1_margin_mv = 424.91156963319133
write1_held_mv = 799.9654283132879
margin_mv = 422.0529418955663
read0_ns = 1.8455663506804
read_held0_mv = 799.9971619943441
read_q0_mv = 45.76260464107546
read_held1_mv = 799.9654261665655
read_q1_mv = 799.9984446805264
halfselect_qb_mv = 91.94927043403
halfselect_duty_max = 0.9960729228332639
halfselect_held1_mv = 799.9654278522167
snm0_mv = 405.4603677986611
snm1_mv = 181.78707849008651
leak_q1_pa = 0.19411209382334854
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.3599629853546502

[nominal.fs]
write0_ns = 0.8867731110752679
write0_margin_mv = 415.0000538152316
write0_held_mv = 799.9999892807497
write1_ns = 0.8801542413276167
write1_margin_mv = 398.2015548642598
write1_held_mv = 788.8136840063111
margin_mv = 398.2015548642598
read0_ns = 7.6302248661700816
read_held0_mv = 799.9999892809201
read_q0_mv = 47.985539079421436
read_held1_mv = 788.8136469780744
read_q1_mv = 799.9999920155644
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.8281335514038801
halfselect_held1_mv = -799.9999892807571
snm0_mv = 470.02332211707085
snm1_mv = 55.10058914074533
leak_q1_pa = 0.03561083719572089
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.15261788376112856

[fault_snm1_mv]
tt = 78.34856547749303
ss = 117.5197196207813
ff = 28.594274478028115
sf = 165.97009334537043
fs = 2.863218252517044e-07
