# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 67
batch = 4
seed = 1
tier = 2
area_um2 = 7.224
width_nm = 6020
height_nm = 1200
deck = 0
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 335
l3 = 255
l4 = 160
l5 = 195
w3 = 950
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 443.0572961113055
misses = 0
mean = 463.60871478186925
sigma = 9.90265841220684

[screen.rows."hold_snm1@ss"]
worst = 200.96085236891085
misses = 0
mean = 221.9772723821916
sigma = 7.306250444503329

[screen.rows."read_held0@ss"]
worst = 799.9995957674926
misses = 0
mean = 799.9997767156804
sigma = 7.046297010581669e-05

[screen.rows."read_held1@ss"]
worst = 799.0022446063573
misses = 0
mean = 799.3820944404769
sigma = 0.17710223191509297

[screen.rows."write_t0@ss"]
worst = 0.8867364536226923
misses = 0
mean = 0.7303333613817226
sigma = 0.07852564217479735

[screen.rows."write_t1@ss"]
worst = 0.9050370922705469
misses = 0
mean = 0.8386681448269044
sigma = 0.04330386937224742

[screen.rows."halfselect_held1@ss"]
worst = 799.0022447366924
misses = 0
mean = 799.3820945289104
sigma = 0.1771022287986806

[screen.rows."halfselect_duty@ss"]
worst = 0.9968739142641425
misses = 0
mean = 0.9983570472492526
sigma = 0.0005304156595033947
edge = 0.9967658002707424

[screen.rows."write_read_16x2@ss"]
worst = 341.14171600770555
misses = 0
mean = 416.7714057587488
sigma = 16.11252732811047
read0_ns_mean = 8.468052576790795
read0_ns_sigma = 5.391838137576758
edge = 24.64356698952107

[violations]
hold_snm0 = -2.9930243628599977
hold_snm1 = -0.4959192507602158
read_held0 = -7.999928884230222
read_held1 = -7.9649959805733115
write_t0 = -0.981253042618307
write_t1 = -0.9817677893717138
halfselect_held1 = -7.964995980892708
halfselect_duty = -0.5808123824596401
write_read_16x2 = -2.9770644868734717

[nominal]

[nominal.tt]
write0_ns = 0.5094268413802254
write0_margin_mv = 422.09060346242427
write0_held_mv = 799.9996001453922
write1_ns = 0.6571289193250607
write1_margin_mv = 427.2146038205936
write1_held_mv = 799.8345093287357
margin_mv = 422.09060346242427
read0_ns = 3.850029526502823
read_held0_mv = 799.999600158719
read_q0_mv = 53.90061118861956
read_held1_mv = 799.8345092255623
read_q1_mv = 799.9999411611346
halfselect_qb_mv = 103.38999512749723
halfselect_duty_max = 0.9989132396876812
halfselect_held1_mv = 799.8345092866438
snm0_mv = 466.96292488963746
snm1_mv = 222.02835498304128
leak_q1_pa = 0.0737331203037872
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.3896916200489136

[nominal.ss]
write0_ns = 0.7150854712858017
write0_margin_mv = 420.0835059764522
write0_held_mv = 799.9997624584853
write1_ns = 0.8262199176823088
write1_margin_mv = 426.4878423703943
write1_held_mv = 799.4759272949645
margin_mv = 420.0835059764522
read0_ns = 6.138756666542022
read_held0_mv = 799.9997624660241
read_q0_mv = 49.343434167532735
read_held1_mv = 799.4759267152521
read_q1_mv = 799.9999163664313
halfselect_qb_mv = 98.58598974587613
halfselect_duty_max = 0.9985522981733084
halfselect_held1_mv = 799.4759267975306
snm0_mv = 461.8053479675076
snm1_mv = 223.7737195312917
leak_q1_pa = 0.04105743522941907
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 6.228523495452228

[nominal.ff]
write0_ns = 0.36764471575353497
write0_margin_mv = 422.4622750538471
write0_held_mv = 799.9991198448213
write1_ns = 0.5866237655953199
write1_margin_mv = 411.8843187672684
write1_held_mv = 799.837030573814
margin_mv = 411.8843187672684
read0_ns = 2.8041663049369987
read_held0_mv = 799.9991198747656
read_q0_mv = 58.53915188800665
read_held1_mv = 799.837030555131
read_q1_mv = 799.9999544776302
halfselect_qb_mv = 112.01049021416482
halfselect_duty_max = 0.9986807657405734
halfselect_held1_mv = 799.8370306061761
snm0_mv = 465.592007986618
snm1_mv = 215.02898295666574
leak_q1_pa = 0.13654398792195543
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.4297306003008192

[nominal.sf]
write0_ns = 0.3202479974655308
write0_margin_mv = 422.71960365570595
write0_held_mv = 799.9928880947787
write1_ns = 0.574272254344038
write1_margin_mv = 426.4017147575618
write1_held_mv = 799.9718978359014
margin_mv = 422.71960365570595
read0_ns = 2.5683900311925782
read_held0_mv = 799.9928884230222
read_q0_mv = 55.43645130803724
read_held1_mv = 799.9718975652786
read_q1_mv = 799.9990714977199
halfselect_qb_mv = 103.68592609791702
halfselect_duty_max = 0.9967279806733131
halfselect_held1_mv = 799.9718987050667
snm0_mv = 359.30243628599976
snm1_mv = 200.83490566099866
leak_q1_pa = 0.2826983439008224
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5242353855145613

[nominal.fs]
write0_ns = 0.9373478690846486
write0_margin_mv = 415.4523917246707
write0_held_mv = 799.9999778363234
write1_ns = 0.9116105314143113
write1_margin_mv = 397.7064486873472
write1_held_mv = 796.4995943943267
margin_mv = 397.7064486873472
read0_ns = 7.211822978590831
read_held0_mv = 799.9999778367072
read_q0_mv = 45.541994473923545
read_held1_mv = 796.4995980573311
read_q1_mv = 799.9999951404178
halfselect_qb_mv = 125.05882352941184
halfselect_duty_max = 0.969981238245964
halfselect_held1_mv = 796.4995980892709
snm0_mv = 447.5020592903025
snm1_mv = 109.59192507602158
leak_q1_pa = 0.02807888470346409
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1203380852368827

[fault_snm1_mv]
tt = 123.87926143509809
ss = 131.27113585242316
ff = 112.92470393246714
sf = 189.0458283745606
fs = 4.257918822826172e-07
