# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 317
batch = 19
seed = 1
tier = 2
area_um2 = 5.8529
width_nm = 5470
height_nm = 1070
deck = 2
place = 3

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 260
l3 = 200
l4 = 255
l5 = 200
w3 = 445
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 424.4057380440429
misses = 0
mean = 442.11263137077725
sigma = 8.88321298781614

[screen.rows."hold_snm1@ss"]
worst = 229.37044245427705
misses = 0
mean = 254.81292957245694
sigma = 9.308651276693864

[screen.rows."read_held0@ss"]
worst = 799.9996580903957
misses = 0
mean = 799.9997926528828
sigma = 5.861545978593779e-05

[screen.rows."read_held1@ss"]
worst = 799.4290907131563
misses = 0
mean = 799.6210679080067
sigma = 0.09099525815672356

[screen.rows."write_t0@ss"]
worst = 0.7812010009412766
misses = 0
mean = 0.6251308972823445
sigma = 0.07124855410685434

[screen.rows."write_t1@ss"]
worst = 0.752323974247588
misses = 0
mean = 0.7175864531594188
sigma = 0.022867090118938435

[screen.rows."halfselect_held1@ss"]
worst = 799.4290907284928
misses = 0
mean = 799.6210679178618
sigma = 0.09099525802245755

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = 306.4344333818907
misses = 0
mean = 412.54565277300276
sigma = 22.60472965124531
read0_ns_mean = 7.493876717383807
read0_ns_sigma = 5.402015666536878
edge = 23.69992371699444

[violations]
hold_snm0 = -3.0681773738732976
hold_snm1 = -0.5582013239075851
read_held0 = -7.999970481325521
read_held1 = -7.971537020485972
write_t0 = -0.982437574646632
write_t1 = -0.9847140230062041
halfselect_held1 = -7.971537020495215
halfselect_duty = -0.6185954128801818
write_read_16x2 = -2.975845590177536

[nominal]

[nominal.tt]
write0_ns = 0.43581073146714644
write0_margin_mv = 418.7749059518973
write0_held_mv = 799.9997888402245
write1_ns = 0.6279923521599926
write1_margin_mv = 424.25948680404133
write1_held_mv = 799.8408611778134
margin_mv = 418.7749059518973
read0_ns = 3.48668259898632
read_held0_mv = 799.9997888460541
read_q0_mv = 48.949720724346115
read_held1_mv = 799.8408611569428
read_q1_mv = 799.9999905139242
halfselect_qb_mv = 81.57283074892781
halfselect_duty_max = 0.9998771641403437
halfselect_held1_mv = 799.8408611621073
snm0_mv = 440.3891512149269
snm1_mv = 240.87297375249253
leak_q1_pa = 0.02203922808141634
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 0.7142616199806041

[nominal.ss]
write0_ns = 0.6088236228185888
write0_margin_mv = 417.16770676637776
write0_held_mv = 799.9997819918544
write1_ns = 0.7104680946537201
write1_margin_mv = 423.37540869838574
write1_held_mv = 799.668167415624
margin_mv = 417.16770676637776
read0_ns = 5.168003444591307
read_held0_mv = 799.9997819995167
read_q0_mv = 48.075257898384734
read_held1_mv = 799.6681672256923
read_q1_mv = 799.9999832999437
halfselect_qb_mv = 80.94609327680199
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6681672344611
snm0_mv = 442.23354895007776
snm1_mv = 257.1366611733841
leak_q1_pa = 0.015141750700498058
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.2964022625624834

[nominal.ff]
write0_ns = 0.3297121070514599
write0_margin_mv = 418.8138012747413
write0_held_mv = 799.9997787914052
write1_ns = 0.5861527761580732
write1_margin_mv = 410.59201098936626
write1_held_mv = 799.7987869986739
margin_mv = 410.59201098936626
read0_ns = 2.477090837755341
read_held0_mv = 799.9997787967181
read_q0_mv = 49.54570184565013
read_held1_mv = 799.7987869922297
read_q1_mv = 799.9999939231484
halfselect_qb_mv = 83.15043116937312
halfselect_duty_max = 0.9988810895010829
halfselect_held1_mv = 799.7987869955787
snm0_mv = 430.82828074893916
snm1_mv = 211.78316538789696
leak_q1_pa = 0.03462508058049707
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.10897248663094306

[nominal.sf]
write0_ns = 0.2501764393524901
write0_margin_mv = 419.10462855925357
write0_held_mv = 799.9970480735567
write1_ns = 0.5642974870119843
write1_margin_mv = 423.40479256461293
write1_held_mv = 799.9654365687976
margin_mv = 419.10462855925357
read0_ns = 1.978125255145983
read_held0_mv = 799.9970481325521
read_q0_mv = 36.013591589981296
read_held1_mv = 799.9654363236754
read_q1_mv = 799.9997221986525
halfselect_qb_mv = 81.57413736548621
halfselect_duty_max = 0.9995573479682207
halfselect_held1_mv = 799.9654365163494
snm0_mv = 380.41969423400263
snm1_mv = 228.4607092446673
leak_q1_pa = 0.11133650425210195
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2064622467293996

[nominal.fs]
write0_ns = 0.8781212676684031
write0_margin_mv = 412.01334343538053
write0_held_mv = 799.9999846254931
write1_ns = 0.7642988496897942
write1_margin_mv = 397.5845590177536
write1_held_mv = 797.1537020657279
margin_mv = 397.5845590177536
read0_ns = 8.018423967786049
read_held0_mv = 799.9999846257832
read_q0_mv = 46.60152374484827
read_held1_mv = 797.1537020485972
read_q1_mv = 799.9999993015138
halfselect_qb_mv = 100.96285799522681
halfselect_duty_max = 0.9737595412880182
halfselect_held1_mv = 797.1537020495215
snm0_mv = 366.81773738732977
snm1_mv = 115.82013239075852
leak_q1_pa = 0.012630087947718138
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.0541291531295769

[fault_snm1_mv]
tt = 157.0581952449904
ss = 194.27232751258984
ff = 113.46496200927912
sf = 216.48047933723151
fs = 19.37809646853938
