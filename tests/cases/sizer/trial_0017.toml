# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 17
batch = 1
seed = 1
tier = 2
area_um2 = 7.2352
width_nm = 6080
height_nm = 1190
deck = 0
place = 1
refused = "tier 3 screen: write_t0@ss: 7 of 24 copies miss; write_read_16x2@ss: 7 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 655
l1 = 150
l2 = 310
l3 = 195
l4 = 315
l5 = 225
w3 = 1095
w5 = 1005

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 412.38888945854836
misses = 0
mean = 429.28828270601747
sigma = 8.776506883373267

[screen.rows."hold_snm1@ss"]
worst = 243.90859523972142
misses = 0
mean = 254.7445502581725
sigma = 6.359989670205458

[screen.rows."read_held0@ss"]
worst = 799.9993882369128
misses = 0
mean = 799.9996049561169
sigma = 9.513315921923307e-05

[screen.rows."read_held1@ss"]
worst = 799.5848671170644
misses = 0
mean = 799.7325717463002
sigma = 0.05873155234632611

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 7
mean = 28.869535320408517
sigma = 45.31435197780602

[screen.rows."write_t1@ss"]
worst = 0.7242365048596326
misses = 0
mean = 0.6656762350355384
sigma = 0.027620606527406864

[screen.rows."halfselect_held1@ss"]
worst = 799.5848671533582
misses = 0
mean = 799.7325717867585
sigma = 0.058731552517587576

[screen.rows."halfselect_duty@ss"]
worst = 0.9994367780163884
misses = 0
mean = 0.9997100357431918
sigma = 0.00020151054689294018
edge = 0.999105504102513

[screen.rows."write_read_16x2@ss"]
worst = -207.52803958080267
misses = 7
mean = 254.47775070017568
sigma = 225.38797926075657

[violations]
hold_snm0 = -2.9123831281592847
hold_snm1 = -0.9940496437268888
read_held0 = -7.999951809183791
read_held1 = -7.98286222821434
write_t0 = -0.9904034282444942
write_t1 = -0.9853347074416519
halfselect_held1 = -7.982862228250614
halfselect_duty = -0.8001063083708282
write_read_16x2 = -2.960514178599589

[nominal]

[nominal.tt]
write0_ns = 0.28007639082838054
write0_margin_mv = 420.02129406713857
write0_held_mv = 799.9996434247033
write1_ns = 0.6153995283506504
write1_margin_mv = 428.3461644849621
write1_held_mv = 799.881252996806
margin_mv = 420.02129406713857
read0_ns = 1.699355138368233
read_held0_mv = 799.9996434490142
read_q0_mv = 70.84631753524673
read_held1_mv = 799.8812528530407
read_q1_mv = 799.999816663691
halfselect_qb_mv = 78.47008433934188
halfselect_duty_max = 0.9996861591935158
halfselect_held1_mv = 799.8812529423782
snm0_mv = 444.4028845769724
snm1_mv = 246.20568928890646
leak_q1_pa = 0.5938962429480332
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 19.249269067498805

[nominal.ss]
write0_ns = 0.40017136754565286
write0_margin_mv = 418.1036892336
write0_held_mv = 799.9996305442119
write1_ns = 0.6747210955579135
write1_margin_mv = 428.0371363249805
write1_held_mv = 799.7361415365367
margin_mv = 418.1036892336
read0_ns = 19.345372845746027
read_held0_mv = 799.9996305845954
read_q0_mv = 77.25411325355265
read_held1_mv = 799.7361414544853
read_q1_mv = 799.9999265192124
halfselect_qb_mv = 78.2868962256718
halfselect_duty_max = 0.9997351691126823
halfselect_held1_mv = 799.7361414938591
snm0_mv = 430.70629806011993
snm1_mv = 254.68567006368082
leak_q1_pa = 0.09445699430954413
peer_leak_pa = 0.00659021448523589
leak_ratio_q1 = 14.332916556988682

[nominal.ff]
write0_ns = 0.20619302736637835
write0_margin_mv = 418.4649283511613
write0_held_mv = 799.9996165792745
write1_ns = 0.5640176690798029
write1_margin_mv = 411.0171281047402
write1_held_mv = 799.8500161347528
margin_mv = 411.0171281047402
read0_ns = 1.1982763192068262
read_held0_mv = 799.999616598283
read_q0_mv = 67.73747504996052
read_held1_mv = 799.8500158002469
read_q1_mv = 799.9994984441006
halfselect_qb_mv = 79.12897318145878
halfselect_duty_max = 0.999314627610147
halfselect_held1_mv = 799.8500160282382
snm0_mv = 457.41746031134375
snm1_mv = 230.77558156155135
leak_q1_pa = 3.8136121864595918
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 12.00218244056637

[nominal.sf]
write0_ns = 0.17329471729762425
write0_margin_mv = 418.84531271493296
write0_held_mv = 799.9951808407613
write1_ns = 0.5434098728277945
write1_margin_mv = 427.5885639461563
write1_held_mv = 799.965320476806
margin_mv = 418.84531271493296
read0_ns = 2.560314521950218
read_held0_mv = 799.9951809183791
read_q0_mv = 28.940151739844293
read_held1_mv = 799.9653157300509
read_q1_mv = 799.9942815509334
halfselect_qb_mv = 78.53823048518369
halfselect_duty_max = 0.9982589734718204
halfselect_held1_mv = 799.9653188275116
snm0_mv = 351.23831281592845
snm1_mv = 190.66155658872736
leak_q1_pa = 5.254911740124046
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 9.744749440865213

[nominal.fs]
write0_ns = 0.4798285877752857
write0_margin_mv = 417.26857655851177
write0_held_mv = 799.9999725003771
write1_ns = 0.7332646279174071
write1_margin_mv = 396.0514178599589
write1_held_mv = 798.2862228259044
margin_mv = 396.0514178599589
read0_ns = 3.3559081679521796
read_held0_mv = 799.9999725021825
read_q0_mv = 85.56647812501518
read_held1_mv = 798.286222821434
read_q1_mv = 799.9999936093402
halfselect_qb_mv = 83.90812788906015
halfselect_duty_max = 0.9919106308370829
halfselect_held1_mv = 798.2862228250614
snm0_mv = 401.75558236605116
snm1_mv = 159.40496437268888
leak_q1_pa = 0.07472624949378393
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.32025537609426985

[fault_snm1_mv]
tt = 202.87551399551225
ss = 223.07644286271014
ff = 174.8499930397355
sf = 186.54339269159397
fs = 79.49447275962262
