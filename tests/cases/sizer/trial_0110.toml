# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 110
batch = 6
seed = 1
tier = 2
area_um2 = 7.4899000000000004
width_nm = 6190
height_nm = 1210
deck = 3
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 185
l2 = 300
l3 = 215
l4 = 325
l5 = 195
w3 = 900
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 435.9260092524782
misses = 0
mean = 453.12961351667605
sigma = 8.692873410511234

[screen.rows."hold_snm1@ss"]
worst = 225.6172746744143
misses = 0
mean = 235.59476237989935
sigma = 6.080449087419567

[screen.rows."read_held0@ss"]
worst = 799.9995811796298
misses = 0
mean = 799.9997170259411
sigma = 6.243924333531787e-05

[screen.rows."read_held1@ss"]
worst = 799.6572642238068
misses = 0
mean = 799.7723997695839
sigma = 0.04639814354409175

[screen.rows."write_t0@ss"]
worst = 0.42277883017998974
misses = 0
mean = 0.3877171979157074
sigma = 0.019266170066245616

[screen.rows."write_t1@ss"]
worst = 0.7297306445478
misses = 0
mean = 0.6896943044741324
sigma = 0.016713268003308825

[screen.rows."halfselect_held1@ss"]
worst = 799.6572642811223
misses = 0
mean = 799.7723998370383
sigma = 0.0463981440691528

[screen.rows."halfselect_duty@ss"]
worst = 0.9989469526335597
misses = 0
mean = 0.9992910504030684
sigma = 0.00020496156302862064
edge = 0.9986761657139825

[screen.rows."write_read_16x2@ss"]
worst = 419.0815977202797
misses = 0
mean = 419.34698128843974
sigma = 0.14996124037393319
read0_ns_mean = 2.9749016907859143
read0_ns_sigma = 1.2821167261267403
edge = 6.821251869166135

[violations]
hold_snm0 = -3.2217568798544804
hold_snm1 = -0.6636967515289627
read_held0 = -7.999969321116558
read_held1 = -7.978970480026432
write_t0 = -0.9910308615156908
write_t1 = -0.9854553651242921
halfselect_held1 = -7.978970480107105
halfselect_duty = -0.683011307328939
write_read_16x2 = -2.967637492366256

[nominal]

[nominal.tt]
write0_ns = 0.26327730740649535
write0_margin_mv = 419.9344801683935
write0_held_mv = 799.9997461454308
write1_ns = 0.6146979412202711
write1_margin_mv = 427.6335372554907
write1_held_mv = 799.8886111940228
margin_mv = 419.9344801683935
read0_ns = 1.6208761984287463
read_held0_mv = 799.9997461597587
read_q0_mv = 70.18654048852235
read_held1_mv = 799.888611009715
read_q1_mv = 799.9998156063116
halfselect_qb_mv = 78.3200539617863
halfselect_duty_max = 0.9991206470876932
halfselect_held1_mv = 799.8886111052173
snm0_mv = 471.79250954774295
snm1_mv = 225.45859012580928
leak_q1_pa = 0.394210488904867
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 12.775874488307947

[nominal.ss]
write0_ns = 0.3856007343363199
write0_margin_mv = 419.3610233792502
write0_held_mv = 799.9997329566845
write1_ns = 0.6864005377660192
write1_margin_mv = 427.1444548372083
write1_held_mv = 799.7749289391184
margin_mv = 419.3610233792502
read0_ns = 2.4440467074542482
read_held0_mv = 799.9997329733635
read_q0_mv = 64.80742270568446
read_held1_mv = 799.7749287715716
read_q1_mv = 799.9998866161075
halfselect_qb_mv = 78.07493774816615
halfselect_duty_max = 0.9992487654089928
halfselect_held1_mv = 799.7749288364156
snm0_mv = 454.53451649106796
snm1_mv = 235.53162419868437
leak_q1_pa = 0.09308938168917091
peer_leak_pa = 0.006589780804366896
leak_ratio_q1 = 14.126324448831852

[nominal.ff]
write0_ns = 0.18714507334213515
write0_margin_mv = 418.74226493178566
write0_held_mv = 799.9997381595514
write1_ns = 0.5620062155468872
write1_margin_mv = 411.36985007626356
write1_held_mv = 799.8304006129888
margin_mv = 411.36985007626356
read0_ns = 1.215563518361762
read_held0_mv = 799.9997381741405
read_q0_mv = 75.37218602140285
read_held1_mv = 799.8304003404655
read_q1_mv = 799.9996710334658
halfselect_qb_mv = 79.17437494169238
halfselect_duty_max = 0.9984070230275393
halfselect_held1_mv = 799.8304005002749
snm0_mv = 480.33032718993746
snm1_mv = 205.10602812746131
leak_q1_pa = 1.6815787044072161
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 5.292258441178668

[nominal.sf]
write0_ns = 0.16159932000182664
write0_margin_mv = 418.2981197649504
write0_held_mv = 799.9969320696368
write1_ns = 0.5487631144221581
write1_margin_mv = 426.7893170195633
write1_held_mv = 799.9692991283017
margin_mv = 418.2981197649504
read0_ns = 1.0956036475575388
read_held0_mv = 799.9969321116558
read_q0_mv = 30.162200269842135
read_held1_mv = 799.9692950181006
read_q1_mv = 799.9955508471029
halfselect_qb_mv = 78.38029644392837
halfselect_duty_max = 0.997848192229867
halfselect_held1_mv = 799.9692976749898
snm0_mv = 382.17568798544806
snm1_mv = 184.014354074407
leak_q1_pa = 2.526962580157166
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.686019177458645

[nominal.fs]
write0_ns = 0.4484569242154599
write0_margin_mv = 417.3187279239575
write0_held_mv = 799.9999790346416
write1_ns = 0.7272317437853957
write1_margin_mv = 396.7637492366256
write1_held_mv = 797.8970480116459
margin_mv = 396.7637492366256
read0_ns = 2.784070845149188
read_held0_mv = 799.9999790355739
read_q0_mv = 71.81115287943818
read_held1_mv = 797.8970480026433
read_q1_mv = 799.9999913085481
halfselect_qb_mv = 89.47305300562635
halfselect_duty_max = 0.9802011307328939
halfselect_held1_mv = 797.8970480107105
snm0_mv = 429.68516926427685
snm1_mv = 126.36967515289626
leak_q1_pa = 0.0724015031955405
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.3102936188205993

[fault_snm1_mv]
tt = 170.41023301182105
ss = 198.90114855151654
ff = 132.08031610702963
sf = 178.92534328326295
fs = 42.816576321455564
