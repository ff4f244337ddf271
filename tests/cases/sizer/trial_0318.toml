# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 318
batch = 19
seed = 1
tier = 2
area_um2 = 5.9813
width_nm = 5590
height_nm = 1070
deck = 3
place = 0

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 250
l3 = 190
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
worst = 428.10661211631253
misses = 0
mean = 445.3521380790516
sigma = 8.760037108948492

[screen.rows."hold_snm1@ss"]
worst = 223.38297338446026
misses = 0
mean = 248.72800413429536
sigma = 9.22871206743717

[screen.rows."read_held0@ss"]
worst = 799.9996859315969
misses = 0
mean = 799.9998096039233
sigma = 5.3604872354650746e-05

[screen.rows."read_held1@ss"]
worst = 799.4239113197104
misses = 0
mean = 799.6185354583772
sigma = 0.09169287196451664

[screen.rows."write_t0@ss"]
worst = 0.8632234006304085
misses = 0
mean = 0.671507684096295
sigma = 0.08851272618174962

[screen.rows."write_t1@ss"]
worst = 0.7595479761637591
misses = 0
mean = 0.7279829839501755
sigma = 0.021245195965655616

[screen.rows."halfselect_held1@ss"]
worst = 799.4239113389491
misses = 0
mean = 799.6185354698376
sigma = 0.09169287134400304

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = 416.1582947342277
misses = 0
mean = 416.98686077983575
sigma = 0.3883692577748885
read0_ns_mean = 6.676627497572949
read0_ns_sigma = 3.303711066131784
edge = 16.5877606959683

[violations]
hold_snm0 = -3.0928518770301086
hold_snm1 = -0.47348829365498646
read_held0 = -7.9999730726725184
read_held1 = -7.967833065630972
write_t0 = -0.981361062776066
write_t1 = -0.9843440667955877
halfselect_held1 = -7.967833065645927
halfselect_duty = -0.5512230814844366
write_read_16x2 = -2.9748315915112307

[nominal]

[nominal.tt]
write0_ns = 0.4569287510185074
write0_margin_mv = 418.66974554332097
write0_held_mv = 799.9998063481942
write1_ns = 0.6319591048570032
write1_margin_mv = 424.9977684362929
write1_held_mv = 799.8364706698932
margin_mv = 418.66974554332097
read0_ns = 3.565320409838378
read_held0_mv = 799.9998063533409
read_q0_mv = 47.95032648623405
read_held1_mv = 799.836470682459
read_q1_mv = 799.9999911941736
halfselect_qb_mv = 81.60790580666452
halfselect_duty_max = 0.999757251702249
halfselect_held1_mv = 799.8364706874354
snm0_mv = 441.04938310049357
snm1_mv = 234.45296537168912
leak_q1_pa = 0.02209334696654643
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 0.7160180558751019

[nominal.ss]
write0_ns = 0.6516604852410648
write0_margin_mv = 416.9850835832745
write0_held_mv = 799.9997996844914
write1_ns = 0.7212032058317135
write1_margin_mv = 424.152235097232
write1_held_mv = 799.6660032943
margin_mv = 416.9850835832745
read0_ns = 5.268159062863262
read_held0_mv = 799.9997996902778
read_q0_mv = 45.487785133797594
read_held1_mv = 799.6660032194976
read_q1_mv = 799.9999811358645
halfselect_qb_mv = 80.93240257131384
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6660032279927
snm0_mv = 445.4701457467376
snm1_mv = 251.05606943941723
leak_q1_pa = 0.015157254033455293
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 2.2995097211605335

[nominal.ff]
write0_ns = 0.33216061920718154
write0_margin_mv = 418.7694258060657
write0_held_mv = 799.999797462666
write1_ns = 0.5873169463529138
write1_margin_mv = 410.7831549709775
write1_held_mv = 799.7836151861411
margin_mv = 410.7831549709775
read0_ns = 2.4557501332254787
read_held0_mv = 799.9997974676777
read_q0_mv = 50.786392808772064
read_held1_mv = 799.7836151811875
read_q1_mv = 799.9999949813129
halfselect_qb_mv = 83.30597708812132
halfselect_duty_max = 0.9985765116289258
halfselect_held1_mv = 799.7836151842098
snm0_mv = 428.3817145019035
snm1_mv = 203.34900717283938
leak_q1_pa = 0.03509313449927394
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.11044555177769111

[nominal.sf]
write0_ns = 0.25660273622052543
write0_margin_mv = 418.9715504976764
write0_held_mv = 799.9973072114208
write1_ns = 0.5672654147415841
write1_margin_mv = 424.2053475204429
write1_held_mv = 799.9652990785854
margin_mv = 418.9715504976764
read0_ns = 1.8450569937956516
read_held0_mv = 799.9973072672518
read_q0_mv = 37.41152076807441
read_held1_mv = 799.9652988723788
read_q1_mv = 799.9997655691061
halfselect_qb_mv = 81.57113758769198
halfselect_duty_max = 0.9995742728933692
halfselect_held1_mv = 799.9652990315276
snm0_mv = 386.7579226547462
snm1_mv = 230.52979850269017
leak_q1_pa = 0.11134441676419925
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.20647691967998177

[nominal.fs]
write0_ns = 0.9319468611966997
write0_margin_mv = 411.8848466594446
write0_held_mv = 799.9999858686085
write1_ns = 0.7827966602206118
write1_margin_mv = 397.48315915112306
write1_held_mv = 796.7833065737602
margin_mv = 397.48315915112306
read0_ns = 8.28541273965024
read_held0_mv = 799.9999858688316
read_q0_mv = 44.951556423289084
read_held1_mv = 796.7833065630972
read_q1_mv = 799.9999993284579
halfselect_qb_mv = 108.2931556632345
halfselect_duty_max = 0.9670223081484437
halfselect_held1_mv = 796.7833065645926
snm0_mv = 369.2851877030109
snm1_mv = 107.34882936549864
leak_q1_pa = 0.013764047325436972
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.05898905223960724

[fault_snm1_mv]
tt = 150.058417882241
ss = 188.50638392563008
ff = 105.02250286169777
sf = 216.8145783169361
fs = 11.549040339296578
