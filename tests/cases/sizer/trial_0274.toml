# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 274
batch = 17
seed = 1
tier = 1
area_um2 = 5.864700000000001
width_nm = 5190
height_nm = 1130
deck = 0
place = 2
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 325
l3 = 245
l4 = 255
l5 = 175
w3 = 445
w5 = 835

[violations]
hold_snm0 = -3.33314025733534
hold_snm1 = -0.05050475395989878
read_held0 = -7.9999773109898955
read_held1 = -7.922642917197164
write_t0 = -0.9852589473344107
write_t1 = -0.9848651247389233
halfselect_held1 = 7.999999891677655
halfselect_duty = 0.40118884579837366
write_read_16x2 = -2.978802578753151

[nominal]

[nominal.tt]
write0_ns = 0.41285924828917686
write0_margin_mv = 420.15229956425884
write0_held_mv = 799.999851637573
write1_ns = 0.6232833424906374
write1_margin_mv = 422.80698694675647
write1_held_mv = 799.8078557478165
margin_mv = 420.15229956425884
read0_ns = 3.438297433614821
read_held0_mv = 799.9998516416467
read_q0_mv = 51.30551995081545
read_held1_mv = 799.807855732193
read_q1_mv = 799.9999798390129
halfselect_qb_mv = 81.83546405823482
halfselect_duty_max = 0.9989276137202978
halfselect_held1_mv = 799.8078557446694
snm0_mv = 465.2922602684105
snm1_mv = 206.1601883626838
leak_q1_pa = 0.027207836678089237
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8818560062972646

[nominal.ss]
write0_ns = 0.5823028909082559
write0_margin_mv = 418.5459205500767
write0_held_mv = 799.999843750606
write1_ns = 0.701926241740054
write1_margin_mv = 421.8730903878809
write1_held_mv = 799.6536332743391
margin_mv = 418.5459205500767
read0_ns = 4.450479871658828
read_held0_mv = 799.9998437553072
read_q0_mv = 49.82817711153403
read_held1_mv = 799.6536329875618
read_q1_mv = 799.9999720993211
halfselect_qb_mv = 80.95120334489094
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6536330033371
snm0_mv = 465.5256253229062
snm1_mv = 232.66298424564303
leak_q1_pa = 0.017742751712290783
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.6916232174871295

[nominal.ff]
write0_ns = 0.296901276455678
write0_margin_mv = 420.1165637509392
write0_held_mv = 799.9998441589206
write1_ns = 0.5817217592942683
write1_margin_mv = 410.3259937180811
write1_held_mv = 799.6704274913873
margin_mv = 410.3259937180811
read0_ns = 2.4361192309180524
read_held0_mv = 799.9998441625653
read_q0_mv = 52.42163876211864
read_held1_mv = 799.6704274818477
read_q1_mv = 799.9999846110516
halfselect_qb_mv = 84.39217170247042
halfselect_duty_max = 0.9956603981554508
halfselect_held1_mv = 799.6704274920972
snm0_mv = 459.30315265264267
snm1_mv = 171.10847752503943
leak_q1_pa = 0.04734645835113849
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.14900936584673424

[nominal.sf]
write0_ns = 0.24613537666419205
write0_margin_mv = 420.5550413106427
write0_held_mv = 799.9977310645708
write1_ns = 0.561637538659383
write1_margin_mv = 421.73029374305116
write1_held_mv = 799.9650137197599
margin_mv = 420.5550413106427
read0_ns = 1.5160081009363466
read_held0_mv = 799.9977310989896
read_q0_mv = 34.152736134756864
read_held1_mv = 799.96501327397
read_q1_mv = 799.9994626547216
halfselect_qb_mv = 81.5196285469763
halfselect_duty_max = 0.9992067404091358
halfselect_held1_mv = 799.9650136425412
snm0_mv = 408.4565696742479
snm1_mv = 214.24785977075626
leak_q1_pa = 0.14889782115612427
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27611589653826735

[nominal.fs]
write0_ns = 0.7370526332794682
write0_margin_mv = 413.23531684157814
write0_held_mv = 799.9999891677479
write1_ns = 0.7567437630538336
write1_margin_mv = 397.8802578753151
write1_held_mv = 792.2642955445158
margin_mv = 397.8802578753151
read0_ns = 7.69124337637102
read_held0_mv = 799.9999891679585
read_q0_mv = 52.44489537709907
read_held1_mv = 792.2642917197164
read_q1_mv = 799.9999984777143
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.8717811154201627
halfselect_held1_mv = -799.9999891677655
snm0_mv = 393.314025733534
snm1_mv = 65.05047539598988
leak_q1_pa = 0.02587708693158053
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.11090222070226828

[fault_snm1_mv]
tt = 128.17409115812092
ss = 172.2661715136446
ff = 79.70362599254
sf = 202.35684407280493
fs = 5.109581720051324e-07
