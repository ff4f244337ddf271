# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 93
batch = 5
seed = 1
tier = 2
area_um2 = 7.3326
width_nm = 6060
height_nm = 1210
deck = 2
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 665
l1 = 305
l2 = 310
l3 = 340
l4 = 150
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
worst = 447.5376307961156
misses = 0
mean = 469.2090207051597
sigma = 11.16993439500148

[screen.rows."hold_snm1@ss"]
worst = 180.81009392134618
misses = 0
mean = 190.41195746522132
sigma = 5.331374642077341

[screen.rows."read_held0@ss"]
worst = 799.9996049282021
misses = 0
mean = 799.9997371934771
sigma = 7.128154618317422e-05

[screen.rows."read_held1@ss"]
worst = 798.9498782829797
misses = 0
mean = 799.4006698198871
sigma = 0.17311839180132876

[screen.rows."write_t0@ss"]
worst = 0.4820771469935501
misses = 0
mean = 0.44289120368710067
sigma = 0.020169930964317115

[screen.rows."write_t1@ss"]
worst = 0.8805125513104173
misses = 0
mean = 0.7882240327613766
sigma = 0.040423757074549926

[screen.rows."halfselect_held1@ss"]
worst = 798.949878909882
misses = 0
mean = 799.400670521398
sigma = 0.17311838962172177

[screen.rows."halfselect_duty@ss"]
worst = 0.9913285840302706
misses = 0
mean = 0.9937276570126414
sigma = 0.0010615529560985902
edge = 0.9905429981443457

[screen.rows."write_read_16x2@ss"]
worst = 419.11002176846364
misses = 0
mean = 419.3321637920517
sigma = 0.10703848823098334
read0_ns_mean = 3.05999197821655
read0_ns_sigma = 1.0383322101513295
edge = 6.174988608670539

[violations]
hold_snm0 = -2.952518406819225
hold_snm1 = -0.4355062001899627
read_held0 = -7.999901177568468
read_held1 = -7.963402944090901
write_t0 = -0.990041430670091
write_t1 = -0.9828169869059411
halfselect_held1 = -7.963402950988734
halfselect_duty = -0.4901610565781589
write_read_16x2 = -2.9633981211750755

[nominal]

[nominal.tt]
write0_ns = 0.30906571147164463
write0_margin_mv = 420.1927290329866
write0_held_mv = 799.9994918081854
write1_ns = 0.6293687461260049
write1_margin_mv = 427.91972645592904
write1_held_mv = 799.839097096926
margin_mv = 420.1927290329866
read0_ns = 1.773742290250226
read_held0_mv = 799.9994918426655
read_q0_mv = 76.76683574717153
read_held1_mv = 799.8390965526255
read_q1_mv = 799.9993334120588
halfselect_qb_mv = 109.58096464453779
halfselect_duty_max = 0.9946502419188619
halfselect_held1_mv = 799.8390974217637
snm0_mv = 477.5893863734022
snm1_mv = 187.37307487035352
leak_q1_pa = 0.3174257731664021
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 10.287919038583174

[nominal.ss]
write0_ns = 0.4366191775940056
write0_margin_mv = 419.34920429326775
write0_held_mv = 799.9997560882633
write1_ns = 0.7873927621391204
write1_margin_mv = 427.52566123616276
write1_held_mv = 799.4159315699561
margin_mv = 419.34920429326775
read0_ns = 2.6249664884671375
read_held0_mv = 799.9997561030139
read_q0_mv = 65.34611047767483
read_held1_mv = 799.415928336524
read_q1_mv = 799.9994827343818
halfselect_qb_mv = 103.28823307561765
halfselect_duty_max = 0.9936227109283209
halfselect_held1_mv = 799.4159290122524
snm0_mv = 470.92751075244485
snm1_mv = 190.4178731867528
leak_q1_pa = 0.10599659171217635
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 16.079968420533234

[nominal.ff]
write0_ns = 0.19513760427238047
write0_margin_mv = 419.1649286778457
write0_held_mv = 799.9984489325902
write1_ns = 0.5364928128781372
write1_margin_mv = 411.1256441220228
write1_held_mv = 799.8493545682942
margin_mv = 411.1256441220228
read0_ns = 1.343933813157264
read_held0_mv = 799.998449048119
read_q0_mv = 86.67495609879514
read_held1_mv = 799.8493540954063
read_q1_mv = 799.9990795236378
halfselect_qb_mv = 121.50502236983986
halfselect_duty_max = 0.9929726403206587
halfselect_held1_mv = 799.8493555145
snm0_mv = 477.9743717624532
snm1_mv = 183.4495765074273
leak_q1_pa = 0.9575638892922456
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.0136241418373895

[nominal.sf]
write0_ns = 0.18535454711868127
write0_margin_mv = 418.9361849001987
write0_held_mv = 799.990117478955
write1_ns = 0.5339696971314964
write1_margin_mv = 427.0124700712834
write1_held_mv = 799.9639273691288
margin_mv = 418.9361849001987
read0_ns = 1.24835930218498
read_held0_mv = 799.9901177568468
read_q0_mv = 43.20447485723028
read_held1_mv = 799.9639225678661
read_q1_mv = 799.9878671429595
halfselect_qb_mv = 109.89526783501911
halfselect_duty_max = 0.9732734747231007
halfselect_held1_mv = 799.963941733946
snm0_mv = 355.2518406819225
snm1_mv = 145.8577639610165
leak_q1_pa = 1.4924298775975675
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.7675597297106567

[nominal.fs]
write0_ns = 0.4979284664954484
write0_margin_mv = 417.0358835759179
write0_held_mv = 799.9999741408187
write1_ns = 0.8591506547029439
write1_margin_mv = 396.33981211750756
write1_held_mv = 796.3402964836712
margin_mv = 396.33981211750756
read0_ns = 2.692990828082202
read_held0_mv = 799.9999741417611
read_q0_mv = 65.16013311016778
read_held1_mv = 796.3402944090901
read_q1_mv = 799.9999553648431
halfselect_qb_mv = 131.63877266387735
halfselect_duty_max = 0.9609161056578159
halfselect_held1_mv = 796.3402950988734
snm0_mv = 510.70347808715377
snm1_mv = 103.55062001899627
leak_q1_pa = 0.08135592893809829
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.3486695859695034

[fault_snm1_mv]
tt = 116.0682337029226
ss = 123.63085103577477
ff = 105.22060646965542
sf = 141.10611019342068
fs = 6.126013260075669e-07
