# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 177
batch = 11
seed = 1
tier = 2
area_um2 = 6.277050000000001
width_nm = 5655
height_nm = 1110
deck = 0
place = 0

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 260
l3 = 285
l4 = 190
l5 = 195
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 448.3853576404109
misses = 0
mean = 468.7199363828555
sigma = 9.548279145417867

[screen.rows."hold_snm1@ss"]
worst = 197.53772754424946
misses = 0
mean = 221.4435150927259
sigma = 9.30142581618304

[screen.rows."read_held0@ss"]
worst = 799.9996914270147
misses = 0
mean = 799.9998277182887
sigma = 5.408966576801935e-05

[screen.rows."read_held1@ss"]
worst = 799.0643635325075
misses = 0
mean = 799.4186330627125
sigma = 0.16409607833363682

[screen.rows."write_t0@ss"]
worst = 0.85699319189637
misses = 0
mean = 0.6669183672427749
sigma = 0.08696030056083988

[screen.rows."write_t1@ss"]
worst = 0.8418314880749733
misses = 0
mean = 0.7696105397081213
sigma = 0.03554213987942294

[screen.rows."halfselect_held1@ss"]
worst = 799.0643636406331
misses = 0
mean = 799.4186331258883
sigma = 0.1640960763736284

[screen.rows."halfselect_duty@ss"]
worst = 0.9958364870399237
misses = 0
mean = 0.9982168761392435
sigma = 0.0008011512894460017
edge = 0.9958134222709055

[screen.rows."write_read_16x2@ss"]
worst = 413.5921733835906
misses = 0
mean = 417.2707101119822
sigma = 0.8695106034345773
read0_ns_mean = 7.143057941439873
read0_ns_sigma = 4.026319826909107
edge = 19.222017422167195

[violations]
hold_snm0 = -3.188123724187712
hold_snm1 = -0.38101271774695916
read_held0 = -7.999960487652844
read_held1 = -7.958672366296968
write_t0 = -0.9814953019624707
write_t1 = -0.982714452627987
halfselect_held1 = -7.95867236659722
halfselect_duty = -0.4192816996425386
write_read_16x2 = -2.96887864121664

[nominal]

[nominal.tt]
write0_ns = 0.46697135020959557
write0_margin_mv = 419.13533142642467
write0_held_mv = 799.9997611262548
write1_ns = 0.6416581503476806
write1_margin_mv = 426.677198179237
write1_held_mv = 799.8084140956832
margin_mv = 419.13533142642467
read0_ns = 3.5208603151991724
read_held0_mv = 799.9997611336885
read_q0_mv = 52.546685376508364
read_held1_mv = 799.8084139677153
read_q1_mv = 799.9999588851879
halfselect_qb_mv = 91.97878696698768
halfselect_duty_max = 0.998510611243546
halfselect_held1_mv = 799.808414001199
snm0_mv = 476.2442672342123
snm1_mv = 215.77992420600813
leak_q1_pa = 0.035344393047423
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.1455767566739958

[nominal.ss]
write0_ns = 0.6440179534131776
write0_margin_mv = 417.4505648787436
write0_held_mv = 799.9998172741597
write1_ns = 0.7523919250287605
write1_margin_mv = 426.03113625771516
write1_held_mv = 799.5054071015253
margin_mv = 417.4505648787436
read0_ns = 5.4084216531076805
read_held0_mv = 799.9998172816081
read_q0_mv = 51.59956945347078
read_held1_mv = 799.5054065731177
read_q1_mv = 799.9999377124345
halfselect_qb_mv = 89.61156351791539
halfselect_duty_max = 0.998404148966074
halfselect_held1_mv = 799.5054066269619
snm0_mv = 467.68837152294583
snm1_mv = 223.71263218763153
leak_q1_pa = 0.022584622356570973
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 3.4251903168002156

[nominal.ff]
write0_ns = 0.3472535749074339
write0_margin_mv = 419.14809231292026
write0_held_mv = 799.9996684994352
write1_ns = 0.592830095163265
write1_margin_mv = 410.94823130628697
write1_held_mv = 799.7873188558051
margin_mv = 410.94823130628697
read0_ns = 2.4851137322452246
read_held0_mv = 799.999668508509
read_q0_mv = 53.300900873157204
read_held1_mv = 799.7873188323379
read_q1_mv = 799.9999695959199
halfselect_qb_mv = 96.06875187293984
halfselect_duty_max = 0.9979509459808469
halfselect_held1_mv = 799.7873188600707
snm0_mv = 480.59615081349347
snm1_mv = 197.84751674862528
leak_q1_pa = 0.059684292134731386
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.1878391506298105

[nominal.sf]
write0_ns = 0.26293770013932516
write0_margin_mv = 419.12358729504894
write0_held_mv = 799.9960486596405
write1_ns = 0.5683470005567273
write1_margin_mv = 425.93182909115643
write1_held_mv = 799.9648146819999
margin_mv = 419.12358729504894
read0_ns = 1.9128938947952747
read_held0_mv = 799.9960487652844
read_q0_mv = 42.81693943274052
read_held1_mv = 799.964814220869
read_q1_mv = 799.9989283696749
halfselect_qb_mv = 91.98682825472093
halfselect_duty_max = 0.9971426129341125
halfselect_held1_mv = 799.9648153339052
snm0_mv = 378.8123724187712
snm1_mv = 191.99517895359247
leak_q1_pa = 0.21470871606849867
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.3981575227765862

[nominal.fs]
write0_ns = 0.9252349018764665
write0_margin_mv = 412.23674964668106
write0_held_mv = 799.9999854956817
write1_ns = 0.8642773686006535
write1_margin_mv = 396.887864121664
write1_held_mv = 795.8672341630912
margin_mv = 396.887864121664
read0_ns = 8.399475791138599
read_held0_mv = 799.9999854960347
read_q0_mv = 50.00894626297553
read_held1_mv = 795.8672366296968
read_q1_mv = 799.9999973614679
halfselect_qb_mv = 130.5974458634093
halfselect_duty_max = 0.9538281699642539
halfselect_held1_mv = 795.867236659722
snm0_mv = 436.6727534275894
snm1_mv = 98.10127177469592
leak_q1_pa = 0.01553035351454503
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06655866230903663

[fault_snm1_mv]
tt = 124.16026293903805
ss = 160.53285809007556
ff = 80.9811454902553
sf = 182.36369087083216
fs = 3.3239085013742023e-07
