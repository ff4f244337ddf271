# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 213
batch = 13
seed = 1
tier = 2
area_um2 = 6.149
width_nm = 5590
height_nm = 1100
deck = 1
place = 1

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 335
l3 = 200
l4 = 255
l5 = 195
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 430.37358404233584
misses = 0
mean = 447.8677022346904
sigma = 8.658904584428585

[screen.rows."hold_snm1@ss"]
worst = 222.07882848341276
misses = 0
mean = 247.01339670376865
sigma = 9.119280593808245

[screen.rows."read_held0@ss"]
worst = 799.9996856037778
misses = 0
mean = 799.9998093198616
sigma = 5.360871787046627e-05

[screen.rows."read_held1@ss"]
worst = 799.4239064003236
misses = 0
mean = 799.618532099087
sigma = 0.09169286878247601

[screen.rows."write_t0@ss"]
worst = 0.7523249546889872
misses = 0
mean = 0.6331814251282833
sigma = 0.055445134690921286

[screen.rows."write_t1@ss"]
worst = 0.754543758415025
misses = 0
mean = 0.7227391123617123
sigma = 0.020720059235164394

[screen.rows."halfselect_held1@ss"]
worst = 799.4239064234393
misses = 0
mean = 799.618532112485
sigma = 0.09169286807086473

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = 419.0074607196977
misses = 0
mean = 419.9391350208195
sigma = 0.41456711077907404
read0_ns_mean = 6.41652031026688
read0_ns_sigma = 3.4027763555038812
edge = 16.624849376778524

[violations]
hold_snm0 = -3.170976606029721
hold_snm1 = -0.46982082475341186
read_held0 = -7.999973065492863
read_held1 = -7.967833064861124
write_t0 = -0.9837485716496935
write_t1 = -0.9847229624505386
halfselect_held1 = -7.967833064879272
halfselect_duty = -0.5425086961537595
write_read_16x2 = -2.976996046136788

[nominal]

[nominal.tt]
write0_ns = 0.448153307207912
write0_margin_mv = 421.7034966389815
write0_held_mv = 799.9998059490371
write1_ns = 0.6293922759797965
write1_margin_mv = 424.7757295036977
write1_held_mv = 799.8364689560689
margin_mv = 421.7034966389815
read0_ns = 3.4572840078909763
read_held0_mv = 799.9998059545769
read_q0_mv = 50.721486735329286
read_held1_mv = 799.8364689558051
read_q1_mv = 799.9999894633736
halfselect_qb_mv = 81.60790580666452
halfselect_duty_max = 0.9996314942836761
halfselect_held1_mv = 799.8364689618896
snm0_mv = 446.01403278195954
snm1_mv = 233.1982155412845
leak_q1_pa = 0.02209109814905069
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.7160131038323649

[nominal.ss]
write0_ns = 0.6201320821691567
write0_margin_mv = 419.9340914532386
write0_held_mv = 799.999799407784
write1_ns = 0.7155751194312217
write1_margin_mv = 423.89904402454926
write1_held_mv = 799.6660004980317
margin_mv = 419.9340914532386
read0_ns = 4.984075418055653
read_held0_mv = 799.9997994152209
read_q0_mv = 49.575169850227304
read_held1_mv = 799.6660003122001
read_q1_mv = 799.9999782272987
halfselect_qb_mv = 80.93240257131384
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6660003215873
snm0_mv = 447.90309381671455
snm1_mv = 249.27402201317062
leak_q1_pa = 0.015159382936737912
peer_leak_pa = 0.00659173236827737
leak_ratio_q1 = 2.2997570425784053

[nominal.ff]
write0_ns = 0.33597174597347923
write0_margin_mv = 421.84771857746597
write0_held_mv = 799.9997969002296
write1_ns = 0.5868408947661976
write1_margin_mv = 410.90153804683274
write1_held_mv = 799.7836141741716
margin_mv = 410.90153804683274
read0_ns = 2.449073964897508
read_held0_mv = 799.9997969054301
read_q0_mv = 51.622940887719295
read_held1_mv = 799.7836141675014
read_q1_mv = 799.9999939682496
halfselect_qb_mv = 83.30624572000497
halfselect_duty_max = 0.9985043061897159
halfselect_held1_mv = 799.7836141713358
snm0_mv = 435.5198959256283
snm1_mv = 202.68907965770208
leak_q1_pa = 0.035101906511086564
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.11047255603325608

[nominal.sf]
write0_ns = 0.2727590115342231
write0_margin_mv = 422.13034895041096
write0_held_mv = 799.9973064944691
write1_ns = 0.5679514058971478
write1_margin_mv = 423.9177252237745
write1_held_mv = 799.9652609944375
margin_mv = 422.13034895041096
read0_ns = 1.8643237579822483
read_held0_mv = 799.9973065492863
read_q0_mv = 36.777892200841514
read_held1_mv = 799.9652607643898
read_q1_mv = 799.9997274642657
halfselect_qb_mv = 81.56854907387701
halfselect_duty_max = 0.9995239423587918
halfselect_held1_mv = 799.96526095186
snm0_mv = 387.09356759105356
snm1_mv = 226.4434805630737
leak_q1_pa = 0.11134624726998428
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.20648027265342359

[nominal.fs]
write0_ns = 0.8125714175153202
write0_margin_mv = 414.998114164282
write0_held_mv = 799.9999857204054
write1_ns = 0.7638518774730727
write1_margin_mv = 397.6996046136788
write1_held_mv = 796.7833065357494
margin_mv = 397.6996046136788
read0_ns = 7.56846785552861
read_held0_mv = 799.9999857207398
read_q0_mv = 52.18601718770199
read_held1_mv = 796.7833064861125
read_q1_mv = 799.9999992050766
halfselect_qb_mv = 108.25346949463218
halfselect_duty_max = 0.966150869615376
halfselect_held1_mv = 796.7833064879272
snm0_mv = 377.0976606029721
snm1_mv = 106.98208247534119
leak_q1_pa = 0.013761261798958202
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05897684017078459

[fault_snm1_mv]
tt = 149.65610709903908
ss = 187.95265281786604
ff = 104.64603114368931
sf = 213.5673073905503
fs = 11.117819308407718
