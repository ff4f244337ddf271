# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 236
batch = 14
seed = 1
tier = 2
area_um2 = 7.625000000000001
width_nm = 6100
height_nm = 1250
deck = 2
place = 3

[point]
left_type = "nfet_01v8"
w_left = 670
l1 = 200
l2 = 260
l3 = 205
l4 = 345
l5 = 195
w3 = 1185
w5 = 1125

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 429.35394181797733
misses = 0
mean = 447.3447117233534
sigma = 8.314541401140971

[screen.rows."hold_snm1@ss"]
worst = 228.89060299685892
misses = 0
mean = 250.2207438341018
sigma = 8.48413907572582

[screen.rows."read_held0@ss"]
worst = 799.9996186961289
misses = 0
mean = 799.9997620170235
sigma = 6.364314126472109e-05

[screen.rows."read_held1@ss"]
worst = 799.6109404466521
misses = 0
mean = 799.735524196841
sigma = 0.05947705804380017

[screen.rows."write_t0@ss"]
worst = 0.9066967299494557
misses = 0
mean = 0.6953628429241294
sigma = 0.09846768369175507

[screen.rows."write_t1@ss"]
worst = 0.8146392727803402
misses = 0
mean = 0.7634366983935758
sigma = 0.02493740494079681

[screen.rows."halfselect_held1@ss"]
worst = 799.6109404703292
misses = 0
mean = 799.7355242117616
sigma = 0.059477057811781836

[screen.rows."halfselect_duty@ss"]
worst = 0.9983221469447017
misses = 0
mean = 0.9993510324663172
sigma = 0.00034319466212296627
edge = 0.9983214484799483

[screen.rows."write_read_16x2@ss"]
worst = 413.2750018695052
misses = 0
mean = 417.34897457953645
sigma = 0.930384793664181
read0_ns_mean = 7.593012235994258
read0_ns_sigma = 4.0348681515940195
edge = 19.697616690776318

[violations]
hold_snm0 = -3.2274996050385387
hold_snm1 = -0.6542494645929352
read_held0 = -7.99997125502357
read_held1 = -7.978222443787056
write_t0 = -0.9803037973075054
write_t1 = -0.9832284563536539
halfselect_held1 = -7.9782224437942615
halfselect_duty = -0.6763964117914434
write_read_16x2 = -2.9749379942164156

[nominal]

[nominal.tt]
write0_ns = 0.4868510232145784
write0_margin_mv = 419.31265516971956
write0_held_mv = 799.9997618629601
write1_ns = 0.6564661222222554
write1_margin_mv = 428.2001521412876
write1_held_mv = 799.885097806214
margin_mv = 419.31265516971956
read0_ns = 3.741344090308729
read_held0_mv = 799.9997618703634
read_q0_mv = 52.535770211519676
read_held1_mv = 799.8850977905934
read_q1_mv = 799.9999848670873
halfselect_qb_mv = 77.67017090503325
halfselect_duty_max = 0.999544003047049
halfselect_held1_mv = 799.8850977987553
snm0_mv = 452.05600238297495
snm1_mv = 241.36599575914786
leak_q1_pa = 0.045143793217516937
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 1.463131632581348

[nominal.ss]
write0_ns = 0.6737846521358453
write0_margin_mv = 417.5462261160362
write0_held_mv = 799.9997501648088
write1_ns = 0.7529473378552893
write1_margin_mv = 427.600385860328
write1_held_mv = 799.7660662226829
margin_mv = 417.5462261160362
read0_ns = 5.8355671734379655
read_held0_mv = 799.9997501737479
read_q0_mv = 50.88616912662214
read_held1_mv = 799.7660661721594
read_q1_mv = 799.9999771134417
halfselect_qb_mv = 77.4551113803083
halfselect_duty_max = 0.9995509646832943
halfselect_held1_mv = 799.7660661848539
snm0_mv = 446.9268468759479
snm1_mv = 251.97944173070192
leak_q1_pa = 0.027683801431810373
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 4.198602318506947

[nominal.ff]
write0_ns = 0.3637166570992001
write0_margin_mv = 419.44595289399797
write0_held_mv = 799.999754267212
write1_ns = 0.6032625666820479
write1_margin_mv = 412.11527950410164
write1_held_mv = 799.8275360854178
margin_mv = 412.11527950410164
read0_ns = 2.6551545228358577
read_held0_mv = 799.9997542742883
read_q0_mv = 53.951208396621716
read_held1_mv = 799.8275360760833
read_q1_mv = 799.9999884648134
halfselect_qb_mv = 78.46633224707999
halfselect_duty_max = 0.9987931810319424
halfselect_held1_mv = 799.8275360823723
snm0_mv = 447.46329110373387
snm1_mv = 215.50390662600267
leak_q1_pa = 0.07956916375784218
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.2504183329466199

[nominal.sf]
write0_ns = 0.2799116227881715
write0_margin_mv = 419.2390733964522
write0_held_mv = 799.9971254001952
write1_ns = 0.5872290224783825
write1_margin_mv = 427.3901350774072
write1_held_mv = 799.97233434069
margin_mv = 419.2390733964522
read0_ns = 2.2435151945112892
read_held0_mv = 799.997125502357
read_q0_mv = 49.05499136524797
read_held1_mv = 799.9723340508318
read_q1_mv = 799.9996766608548
halfselect_qb_mv = 77.6667335809161
halfselect_duty_max = 0.9994304226711392
halfselect_held1_mv = 799.9723342535206
snm0_mv = 382.74996050385386
snm1_mv = 224.75803516504277
leak_q1_pa = 0.2584469097066666
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.47926356226782

[nominal.fs]
write0_ns = 0.9848101346247287
write0_margin_mv = 412.78913430981777
write0_held_mv = 799.9999804920297
write1_ns = 0.8385771823173087
write1_margin_mv = 397.49379942164154
write1_held_mv = 797.8222443791234
margin_mv = 397.49379942164154
read0_ns = 8.547228607232768
read_held0_mv = 799.9999804924355
read_q0_mv = 47.61388194093564
read_held1_mv = 797.8222443787056
read_q1_mv = 799.9999990302755
halfselect_qb_mv = 89.93437825182109
halfselect_duty_max = 0.9795396411791444
halfselect_held1_mv = 797.8222443794261
snm0_mv = 397.5991657283141
snm1_mv = 125.42494645929352
leak_q1_pa = 0.016636214975052077
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07129833391570699

[fault_snm1_mv]
tt = 178.5898419645511
ss = 208.52359350193018
ff = 140.01037474899854
sf = 216.99988501349915
fs = 46.206770324625296
