# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 30
batch = 1
seed = 1
tier = 1
area_um2 = 6.6139
width_nm = 5605
height_nm = 1180
deck = 3
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 290
l2 = 325
l3 = 215
l4 = 285
l5 = 240
w3 = 715
w5 = 740

[violations]
hold_snm0 = -2.7459012125413955
hold_snm1 = -1.072719006680674
read_held0 = -7.999919866918957
read_held1 = -7.984016773002529
write_t0 = 0.96
write_t1 = -0.985432682568013
halfselect_held1 = -7.98401677307216
halfselect_duty = -0.8292689984142776
write_read_16x2 = 1.0993435249000896

[nominal]

[nominal.tt]
write0_ns = 0.24232638205696766
write0_margin_mv = 419.9043913813904
write0_held_mv = 799.9994499001834
write1_ns = 0.6161911211629416
write1_margin_mv = 424.24983491496573
write1_held_mv = 799.8913752432853
margin_mv = 419.9043913813904
read0_ns = 1.6751872342051826
read_held0_mv = 799.999449938855
read_q0_mv = 73.58132610032678
read_held1_mv = 799.8913750501072
read_q1_mv = 799.9998185406756
halfselect_qb_mv = 79.57817947287693
halfselect_duty_max = 0.9998945416882634
halfselect_held1_mv = 799.8913751561944
snm0_mv = 448.17101166938573
snm1_mv = 239.36098209355467
leak_q1_pa = 0.32946258568533615
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 10.67743749033718

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -9.934352490008958
write0_held_mv = 799.9994211815496
write1_ns = 0.6084886995197394
write1_margin_mv = 423.5196409365696
write1_held_mv = 799.7603107086674
margin_mv = -9.934352490008958
read0_ns = 42.125000000000014
read_held0_mv = 799.9994211918391
read_q0_mv = 58.263580794028556
read_held1_mv = 799.7603104919596
read_q1_mv = 799.9998310803043
halfselect_qb_mv = 79.13562719224994
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7603105952618
snm0_mv = 429.1512531660405
snm1_mv = 235.3314279286044
leak_q1_pa = 0.11293266669043511
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 17.12740068403052

[nominal.ff]
write0_ns = 0.17012359132358768
write0_margin_mv = 418.7791596533443
write0_held_mv = 799.9994416975189
write1_ns = 0.562608804689873
write1_margin_mv = 410.43014623863104
write1_held_mv = 799.8569911377136
margin_mv = 410.43014623863104
read0_ns = 1.250539119622701
read_held0_mv = 799.9994417387757
read_q0_mv = 83.30652776207992
read_held1_mv = 799.8569909444625
read_q1_mv = 799.9997883256316
halfselect_qb_mv = 80.43842696005666
halfselect_duty_max = 0.9995854962617159
halfselect_held1_mv = 799.8569910608684
snm0_mv = 463.0876436589885
snm1_mv = 236.7733611705801
leak_q1_pa = 0.9598574105679214
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 3.020859784970159

[nominal.sf]
write0_ns = 0.14178016642763502
write0_margin_mv = 424.7580354309989
write0_held_mv = 799.9919865437591
write1_ns = 0.4686222018518862
write1_margin_mv = 423.1465326550029
write1_held_mv = 799.9705718301536
margin_mv = 423.1465326550029
read0_ns = 7.382491556796552
read_held0_mv = 799.9919866918957
read_q0_mv = 31.503044326529395
read_held1_mv = 799.9705685971728
read_q1_mv = 799.9966872751947
halfselect_qb_mv = 79.81739644228796
halfselect_duty_max = 0.9979981314390898
halfselect_held1_mv = 799.9705707789617
snm0_mv = 334.59012125413955
snm1_mv = 185.45791677666372
leak_q1_pa = 1.5116033424966702
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.8031149743022463

[nominal.fs]
write0_ns = 0.40626686125766476
write0_margin_mv = 416.80124038185977
write0_held_mv = 799.9999613263818
write1_ns = 0.7283658715993511
write1_margin_mv = 397.17402846493565
write1_held_mv = 798.4016773118568
margin_mv = 397.17402846493565
read0_ns = 2.3912075292831645
read_held0_mv = 799.9999613278385
read_q0_mv = 65.5596845978925
read_held1_mv = 798.4016773002529
read_q1_mv = 799.999988828201
halfselect_qb_mv = 83.53017805708308
halfselect_duty_max = 0.9948268998414278
halfselect_held1_mv = 798.401677307216
snm0_mv = 446.4852253090276
snm1_mv = 167.2719006680674
leak_q1_pa = 0.07872478710591047
peer_leak_pa = 0.23333234216299514
leak_ratio_q1 = 0.33739337794379565

[fault_snm1_mv]
tt = 200.9652715238811
ss = 213.10144514445088
ff = 176.06859692794518
sf = 182.47843839393028
fs = 78.22940419342308
