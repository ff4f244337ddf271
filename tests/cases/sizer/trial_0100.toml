# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 100
batch = 6
seed = 1
tier = 2
area_um2 = 6.7614
width_nm = 5730
height_nm = 1180
deck = 0
place = 3

[point]
left_type = "nfet_01v8_lvt"
w_left = 840
l1 = 345
l2 = 270
l3 = 215
l4 = 285
l5 = 180
w3 = 640
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 454.06951994838084
misses = 0
mean = 476.66455591197007
sigma = 10.650517442455257

[screen.rows."hold_snm1@ss"]
worst = 206.598827534392
misses = 0
mean = 217.54325297093152
sigma = 6.419879322925672

[screen.rows."read_held0@ss"]
worst = 799.9995133063753
misses = 0
mean = 799.9996882899347
sigma = 7.377331758119115e-05

[screen.rows."read_held1@ss"]
worst = 799.6910069608862
misses = 0
mean = 799.79269174183
sigma = 0.041600663910333444

[screen.rows."write_t0@ss"]
worst = 0.3754129239230206
misses = 0
mean = 0.3344600226633753
sigma = 0.022870058275950792

[screen.rows."write_t1@ss"]
worst = 0.7288463485272842
misses = 0
mean = 0.6879077686999651
sigma = 0.01588906349928355

[screen.rows."halfselect_held1@ss"]
worst = 799.6910071070071
misses = 0
mean = 799.79269191545
sigma = 0.04160066595766176

[screen.rows."halfselect_duty@ss"]
worst = 0.999899497255683
misses = 0
mean = 0.9999958123856535
sigma = 2.0515036777182163e-05
edge = 0.999934267275322

[screen.rows."write_read_16x2@ss"]
worst = 417.62117794559094
misses = 0
mean = 417.9331216026372
sigma = 0.2558053982216851
read0_ns_mean = 3.091641951394385
read0_ns_sigma = 1.9535706476177783
edge = 8.95235389424772

[violations]
hold_snm0 = -3.3348310988226255
hold_snm1 = -0.22358368057816363
read_held0 = -7.999963196443384
read_held1 = -7.957026961308884
write_t0 = -0.9921843627875501
write_t1 = -0.9853518644789853
halfselect_held1 = -7.9570269827081175
halfselect_duty = -0.1386271109282966
write_read_16x2 = -2.9776856519201056

[nominal]

[nominal.tt]
write0_ns = 0.22312205061774115
write0_margin_mv = 418.598998481315
write0_held_mv = 799.9997454764743
write1_ns = 0.6180314459492422
write1_margin_mv = 423.41981201999903
write1_held_mv = 799.8836601299453
margin_mv = 418.598998481315
read0_ns = 1.593921326384887
read_held0_mv = 799.999745491227
read_q0_mv = 74.3789823535564
read_held1_mv = 799.8836598092861
read_q1_mv = 799.9997391737868
halfselect_qb_mv = 79.81036046248022
halfselect_duty_max = 0.999040437862277
halfselect_held1_mv = 799.8836599620607
snm0_mv = 497.2156281842206
snm1_mv = 206.7400335151842
leak_q1_pa = 0.4299110980404697
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 13.934209046695342

[nominal.ss]
write0_ns = 0.3322913358868238
write0_margin_mv = 417.8684573374871
write0_held_mv = 799.9997080673131
write1_ns = 0.6849291557861932
write1_margin_mv = 422.5681589615894
write1_held_mv = 799.7950226756539
margin_mv = 417.8684573374871
read0_ns = 2.270443316702014
read_held0_mv = 799.9997080780083
read_q0_mv = 54.20691942595172
read_held1_mv = 799.795022414098
read_q1_mv = 799.9997253372967
halfselect_qb_mv = 79.01299969942897
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7950225805763
snm0_mv = 478.4977436445205
snm1_mv = 217.514462210609
leak_q1_pa = 0.16066943782366838
peer_leak_pa = 0.0065932502513188496
leak_ratio_q1 = 24.36877589949352

[nominal.ff]
write0_ns = 0.14595338061606533
write0_margin_mv = 417.6747182253705
write0_held_mv = 799.9997491609839
write1_ns = 0.5632841403927671
write1_margin_mv = 410.58871971577315
write1_held_mv = 799.7707561078593
margin_mv = 410.58871971577315
read0_ns = 1.2361896226551607
read_held0_mv = 799.9997491768995
read_q0_mv = 87.66846803459575
read_held1_mv = 799.7707558296361
read_q1_mv = 799.9997289951277
halfselect_qb_mv = 81.43349879326223
halfselect_duty_max = 0.9967321520671248
halfselect_held1_mv = 799.7707559656858
snm0_mv = 502.97570401297753
snm1_mv = 180.37339889266104
leak_q1_pa = 1.1543079860010241
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 3.63283145634182

[nominal.sf]
write0_ns = 0.12229005011926297
write0_margin_mv = 417.74023238682764
write0_held_mv = 799.9963195982009
write1_ns = 0.5457748060198497
write1_margin_mv = 422.30839277127654
write1_held_mv = 799.9727132828032
margin_mv = 417.74023238682764
read0_ns = 1.173903709958097
read_held0_mv = 799.9963196443384
read_q0_mv = 31.045546551635553
read_held1_mv = 799.9727088993877
read_q1_mv = 799.9958129546974
halfselect_qb_mv = 79.91057460655179
halfselect_duty_max = 0.9976213062182069
halfselect_held1_mv = 799.9727116501806
snm0_mv = 393.48310988226257
snm1_mv = 179.9223955582992
leak_q1_pa = 1.6790561996327114
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.113654952112649

[nominal.fs]
write0_ns = 0.3907818606224964
write0_margin_mv = 415.4583276280825
write0_held_mv = 799.9999805145716
write1_ns = 0.7324067760507376
write1_margin_mv = 397.76856519201056
write1_held_mv = 795.7026961814096
margin_mv = 397.76856519201056
read0_ns = 2.4075637436448147
read_held0_mv = 799.9999805150242
read_q0_mv = 62.253636600997176
read_held1_mv = 795.7026961308884
read_q1_mv = 799.9999797394643
halfselect_qb_mv = 165.17988668555253
halfselect_duty_max = 0.9257627110928297
halfselect_held1_mv = 795.7026982708118
snm0_mv = 458.5471853666079
snm1_mv = 82.35836805781636
leak_q1_pa = 0.13985384031411918
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.5993736408750442

[fault_snm1_mv]
tt = 135.30518248004216
ss = 174.7006087345196
ff = 86.46726021789455
sf = 173.40770440440465
fs = 6.778862414673758e-07
