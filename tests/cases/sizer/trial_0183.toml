# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 183
batch = 11
seed = 1
tier = 2
area_um2 = 6.1191
width_nm = 5230
height_nm = 1170
deck = 1
place = 1

[point]
left_type = "nfet_01v8"
w_left = 650
l1 = 185
l2 = 325
l3 = 285
l4 = 255
l5 = 195
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 446.11484786783046
misses = 0
mean = 465.21764431060416
sigma = 9.290522171839934

[screen.rows."hold_snm1@ss"]
worst = 206.09819943834304
misses = 0
mean = 231.21119127585004
sigma = 9.695987959436112

[screen.rows."read_held0@ss"]
worst = 799.9997494215443
misses = 0
mean = 799.9998541741993
sigma = 4.3249665864654076e-05

[screen.rows."read_held1@ss"]
worst = 799.2180742880399
misses = 0
mean = 799.4990034607792
sigma = 0.13118790837765004

[screen.rows."write_t0@ss"]
worst = 0.7505522966628551
misses = 0
mean = 0.6189627373344603
sigma = 0.060958299991660414

[screen.rows."write_t1@ss"]
worst = 0.7649155420517673
misses = 0
mean = 0.7315659265444866
sigma = 0.021495570288410593

[screen.rows."halfselect_held1@ss"]
worst = 799.2180743594008
misses = 0
mean = 799.4990035063115
sigma = 0.13118790787792414

[screen.rows."halfselect_duty@ss"]
worst = 0.9967296505346894
misses = 0
mean = 0.9989623287692666
sigma = 0.0006582925828378492
edge = 0.996987451020753

[screen.rows."write_read_16x2@ss"]
worst = 417.3005934240564
misses = 0
mean = 418.2315551717067
sigma = 0.4236263479632291
read0_ns_mean = 5.704226288430621
read0_ns_sigma = 1.7233564408747404
edge = 10.874295611054842

[violations]
hold_snm0 = -3.351023319853626
hold_snm1 = -0.3689774016975848
read_held0 = -7.999977664695906
read_held1 = -7.961126141546587
write_t0 = -0.9841889883193141
write_t1 = -0.9843724201258576
halfselect_held1 = -7.961126141727177
halfselect_duty = -0.3961906833052631
write_read_16x2 = -2.97497858049206

[nominal]

[nominal.tt]
write0_ns = 0.4317136045333374
write0_margin_mv = 419.865813118819
write0_held_mv = 799.9998448934109
write1_ns = 0.6330506323745482
write1_margin_mv = 424.1555661769192
write1_held_mv = 799.7988327818462
margin_mv = 419.865813118819
read0_ns = 3.5424985311747577
read_held0_mv = 799.9998448985567
read_q0_mv = 52.66024433839051
read_held1_mv = 799.7988326340287
read_q1_mv = 799.9999541328309
halfselect_qb_mv = 81.77727321011267
halfselect_duty_max = 0.9987585349008441
halfselect_held1_mv = 799.7988326623454
snm0_mv = 472.98567723057556
snm1_mv = 219.02689077973776
leak_q1_pa = 0.042575318270898777
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 1.3798861480075901

[nominal.ss]
write0_ns = 0.6053119640988953
write0_margin_mv = 418.2356056175669
write0_held_mv = 799.9998459888201
write1_ns = 0.7243200697561178
write1_margin_mv = 423.33266694883355
write1_held_mv = 799.5676904887905
margin_mv = 418.2356056175669
read0_ns = 4.996308333693591
read_held0_mv = 799.9998459940313
read_q0_mv = 51.053130651311506
read_held1_mv = 799.5676902031744
read_q1_mv = 799.9999379583771
halfselect_qb_mv = 81.5258161453354
halfselect_duty_max = 0.9991922453045845
halfselect_held1_mv = 799.5676902377867
snm0_mv = 464.9233283710737
snm1_mv = 233.59905558056022
leak_q1_pa = 0.02672666775394017
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 4.053440762969662

[nominal.ff]
write0_ns = 0.320439918489118
write0_margin_mv = 419.7692411850618
write0_held_mv = 799.9998314944058
write1_ns = 0.5880461822576137
write1_margin_mv = 410.5735750049946
write1_held_mv = 799.7601132128561
margin_mv = 410.5735750049946
read0_ns = 2.481458641900744
read_held0_mv = 799.9998314991979
read_q0_mv = 54.100383198779966
read_held1_mv = 799.760113183511
read_q1_mv = 799.99996204713
halfselect_qb_mv = 83.30770992525356
halfselect_duty_max = 0.997562195174396
halfselect_held1_mv = 799.7601132075639
snm0_mv = 473.8316752889705
snm1_mv = 192.2312544358792
leak_q1_pa = 0.07305397606294228
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.2299138766429634

[nominal.sf]
write0_ns = 0.2575080863420105
write0_margin_mv = 420.0768078762271
write0_held_mv = 799.9977664213367
write1_ns = 0.5692065765565104
write1_margin_mv = 423.0708854655958
write1_held_mv = 799.957570974633
margin_mv = 420.0768078762271
read0_ns = 1.6767820469220283
read_held0_mv = 799.9977664695906
read_q0_mv = 38.43258073184
read_held1_mv = 799.9575701812234
read_q1_mv = 799.9986820715211
halfselect_qb_mv = 81.47541014122267
halfselect_duty_max = 0.9984303619712591
halfselect_held1_mv = 799.9575711087853
snm0_mv = 395.1023319853626
snm1_mv = 197.44890800902084
leak_q1_pa = 0.27359885190758604
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5073613011911864

[nominal.fs]
write0_ns = 0.7905505840342943
write0_margin_mv = 412.639725792163
write0_held_mv = 799.999988935024
write1_ns = 0.781378993707122
write1_margin_mv = 397.497858049206
write1_held_mv = 796.1126114808665
margin_mv = 397.497858049206
read0_ns = 8.196017517137804
read_held0_mv = 799.9999889353346
read_q0_mv = 53.936631578316366
read_held1_mv = 796.1126141546587
read_q1_mv = 799.9999974466266
halfselect_qb_mv = 125.68915343915351
halfselect_duty_max = 0.9515190683305264
halfselect_held1_mv = 796.1126141727177
snm0_mv = 412.29445092231117
snm1_mv = 96.89774016975848
leak_q1_pa = 0.016387498996683902
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07023240426148825

[fault_snm1_mv]
tt = 160.8267035906083
ss = 194.28675198605308
ff = 118.47142755331369
sf = 192.1082126513678
fs = 20.73284996810334
