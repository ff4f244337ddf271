# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 101
batch = 6
seed = 1
tier = 2
area_um2 = 5.825150000000001
width_nm = 5155
height_nm = 1130
deck = 1
place = 0
refused = "tier 3 screen: write_t0@ss: 2 of 24 copies miss; write_read_16x2@ss: 2 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 680
l1 = 305
l2 = 245
l3 = 285
l4 = 285
l5 = 200
w3 = 470
w5 = 655

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 435.04212150148317
misses = 0
mean = 461.0227165172953
sigma = 12.187820083286976

[screen.rows."hold_snm1@ss"]
worst = 207.01654250378894
misses = 0
mean = 218.4604240021141
sigma = 6.27640903283566

[screen.rows."read_held0@ss"]
worst = 799.9993983242474
misses = 0
mean = 799.9996258173213
sigma = 9.573485461303481e-05

[screen.rows."read_held1@ss"]
worst = 799.5765347702505
misses = 0
mean = 799.7294732480531
sigma = 0.06090091666580034

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 2
mean = 8.477319947802169
sigma = 27.57266134074398

[screen.rows."write_t1@ss"]
worst = 0.7180272579652893
misses = 0
mean = 0.6733745199236605
sigma = 0.024014875478724426

[screen.rows."halfselect_held1@ss"]
worst = 799.5765349276354
misses = 0
mean = 799.7294734279545
sigma = 0.06090091953490659

[screen.rows."halfselect_duty@ss"]
worst = 0.9991820035502315
misses = 0
mean = 0.9996670980860168
sigma = 0.00021852136695773991
edge = 0.9990115339851436

[screen.rows."write_read_16x2@ss"]
worst = 37.99430577399754
misses = 2
mean = 374.09967850187417
sigma = 114.14634859787914

[violations]
hold_snm0 = -3.122087583201174
hold_snm1 = -0.44118391331587686
read_held0 = -7.999953004223314
read_held1 = -7.970811393458493
write_t0 = -0.9920712913708525
write_t1 = -0.9853933348682395
halfselect_held1 = -7.970811394133472
halfselect_duty = -0.4892949265837665
write_read_16x2 = -2.9681315055995623

[nominal]

[nominal.tt]
write0_ns = 0.21432251491249943
write0_margin_mv = 416.5323213903532
write0_held_mv = 799.9996985280394
write1_ns = 0.6160527970425989
write1_margin_mv = 422.63526075850086
write1_held_mv = 799.8729537007689
margin_mv = 416.5323213903532
read0_ns = 1.6679241163956533
read_held0_mv = 799.9996985456827
read_q0_mv = 72.9167433461753
read_held1_mv = 799.8729532629856
read_q1_mv = 799.999608519744
halfselect_qb_mv = 79.64186029910418
halfselect_duty_max = 0.998981487005949
halfselect_held1_mv = 799.8729534962292
snm0_mv = 491.09094392974697
snm1_mv = 210.03295096197482
leak_q1_pa = 0.32286145828259954
peer_leak_pa = 0.03085606856828571
leak_ratio_q1 = 10.463467099448987

[nominal.ss]
write0_ns = 0.3368911020569527
write0_margin_mv = 415.9119054467061
write0_held_mv = 799.9996523394186
write1_ns = 0.683439993844857
write1_margin_mv = 421.9173770389031
write1_held_mv = 799.7334017842973
margin_mv = 415.9119054467061
read0_ns = 5.7043858989106155
read_held0_mv = 799.9996523533877
read_q0_mv = 55.620551251775154
read_held1_mv = 799.7334014151573
read_q1_mv = 799.9997130972619
halfselect_qb_mv = 79.1123246600279
halfselect_duty_max = 0.9996988857164979
halfselect_held1_mv = 799.7334015933579
snm0_mv = 463.083684903019
snm1_mv = 218.59035690854537
leak_q1_pa = 0.10792249313047299
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 16.36782545896993

[nominal.ff]
write0_ns = 0.1340734533016974
write0_margin_mv = 415.39247154690656
write0_held_mv = 799.9997084887897
write1_ns = 0.5589891386858596
write1_margin_mv = 409.4756802446118
write1_held_mv = 799.8143545542533
margin_mv = 409.4756802446118
read0_ns = 1.229765812349953
read_held0_mv = 799.9997085092172
read_q0_mv = 88.47577167906104
read_held1_mv = 799.8143540011845
read_q1_mv = 799.9994345365423
halfselect_qb_mv = 80.79269986583543
halfselect_duty_max = 0.9976523518562317
halfselect_held1_mv = 799.814354331005
snm0_mv = 511.5801341512666
snm1_mv = 190.92341170517716
leak_q1_pa = 0.9664191513752447
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 3.0415098341793376

[nominal.sf]
write0_ns = 0.11572139796370351
write0_margin_mv = 416.25092836729107
write0_held_mv = 799.9953003565283
write1_ns = 0.5326814532231339
write1_margin_mv = 421.44619002327255
write1_held_mv = 799.9646008636563
margin_mv = 416.25092836729107
read0_ns = 1.8311824993266157
read_held0_mv = 799.9953004223314
read_q0_mv = 31.016208001602404
read_held1_mv = 799.9645938815494
read_q1_mv = 799.9924589488669
halfselect_qb_mv = 79.73357008898293
halfselect_duty_max = 0.995739902369678
halfselect_held1_mv = 799.9645990569143
snm0_mv = 372.2087583201174
snm1_mv = 165.0924834799147
leak_q1_pa = 1.5011552463564237
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.783754032610703

[nominal.fs]
write0_ns = 0.39643543145737503
write0_margin_mv = 412.78152411557534
write0_held_mv = 799.9999794921338
write1_ns = 0.7303332565880254
write1_margin_mv = 396.8131505599562
write1_held_mv = 797.0811407739076
margin_mv = 396.8131505599562
read0_ns = 2.6854821801009052
read_held0_mv = 799.9999794926733
read_q0_mv = 58.60853243688472
read_held1_mv = 797.0811393458492
read_q1_mv = 799.9999757270259
halfselect_qb_mv = 103.15628621089232
halfselect_duty_max = 0.9608294926583767
halfselect_held1_mv = 797.0811394133472
snm0_mv = 471.87761803307325
snm1_mv = 104.11839133158769
leak_q1_pa = 0.08312484494876998
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.3562506832675874

[fault_snm1_mv]
tt = 166.934497392976
ss = 193.84320565215737
ff = 126.06023163448916
sf = 162.54714310283563
fs = 24.29221359539793
