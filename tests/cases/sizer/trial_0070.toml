# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 70
batch = 4
seed = 1
tier = 2
area_um2 = 5.853400000000001
width_nm = 5180
height_nm = 1130
deck = 1
place = 2
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 665
l1 = 225
l2 = 260
l3 = 300
l4 = 285
l5 = 200
w3 = 470
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 437.4101453700743
misses = 0
mean = 461.5791946435423
sigma = 11.465328153948352

[screen.rows."hold_snm1@ss"]
worst = 211.5007629028413
misses = 0
mean = 222.78709007580267
sigma = 6.5618563840391335

[screen.rows."read_held0@ss"]
worst = 799.9994793715365
misses = 0
mean = 799.9996728604856
sigma = 8.295666258357947e-05

[screen.rows."read_held1@ss"]
worst = 799.5500918983888
misses = 0
mean = 799.714020490424
sigma = 0.06515880676042356

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.406595920361486
sigma = 19.935330333600184

[screen.rows."write_t1@ss"]
worst = 0.7027333233361901
misses = 0
mean = 0.6688703819868618
sigma = 0.019593427521452784

[screen.rows."halfselect_held1@ss"]
worst = 799.5500920229581
misses = 0
mean = 799.7140206355372
sigma = 0.06515880750010365

[screen.rows."halfselect_duty@ss"]
worst = 0.9985055504366755
misses = 0
mean = 0.9992516795173287
sigma = 0.0002563347148796087
edge = 0.9984826753726899

[screen.rows."write_read_16x2@ss"]
worst = 85.95755052830373
misses = 1
mean = 381.54432107170436
sigma = 95.42522344211991

[violations]
hold_snm0 = -3.156441324170586
hold_snm1 = -0.46314426519024127
read_held0 = -7.99995863735894
read_held1 = -7.971407495184216
write_t0 = -0.9920724007218215
write_t1 = -0.9856930126534132
halfselect_held1 = -7.971407495378195
halfselect_duty = -0.5067197670638557
write_read_16x2 = -2.9667113366513806

[nominal]

[nominal.tt]
write0_ns = 0.22049480291640577
write0_margin_mv = 416.8466709012146
write0_held_mv = 799.9997271114358
write1_ns = 0.6086549703060342
write1_margin_mv = 423.0740543855004
write1_held_mv = 799.867119337211
margin_mv = 416.8466709012146
read0_ns = 1.612371342359225
read_held0_mv = 799.9997271258085
read_q0_mv = 69.06800896783818
read_held1_mv = 799.8671189608294
read_q1_mv = 799.999612473693
halfselect_qb_mv = 79.67306625235828
halfselect_duty_max = 0.9988268706947565
halfselect_held1_mv = 799.8671191841645
snm0_mv = 490.03989550142893
snm1_mv = 210.70710043283648
leak_q1_pa = 0.2857870190497991
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 9.262426998193842

[nominal.ss]
write0_ns = 0.335487638327848
write0_margin_mv = 416.3087306051407
write0_held_mv = 799.9996956707625
write1_ns = 0.6753816074155026
write1_margin_mv = 422.388608724917
write1_held_mv = 799.7182744586829
margin_mv = 416.3087306051407
read0_ns = 4.226811731996591
read_held0_mv = 799.9996956841524
read_q0_mv = 57.24214637662018
read_held1_mv = 799.7182741183622
read_q1_mv = 799.9997750836304
halfselect_qb_mv = 79.23743185947916
halfselect_duty_max = 0.9992238432168961
halfselect_held1_mv = 799.7182742565933
snm0_mv = 463.5263050209897
snm1_mv = 222.8367934747373
leak_q1_pa = 0.07611814824282082
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 11.547138157894738

[nominal.ff]
write0_ns = 0.14314655583023495
write0_margin_mv = 415.58305456189015
write0_held_mv = 799.9997292625833
write1_ns = 0.5523342952949122
write1_margin_mv = 409.52980878241596
write1_held_mv = 799.812715473663
margin_mv = 409.52980878241596
read0_ns = 1.1933319512051952
read_held0_mv = 799.9997292777643
read_q0_mv = 78.5691296074889
read_held1_mv = 799.8127148071608
read_q1_mv = 799.9992821939621
halfselect_qb_mv = 80.79272675232164
halfselect_duty_max = 0.9975571054965258
halfselect_held1_mv = 799.8127152060397
snm0_mv = 510.5271938033339
snm1_mv = 189.93840561852176
leak_q1_pa = 1.098973342883447
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.45866488323529

[nominal.sf]
write0_ns = 0.11922944463151985
write0_margin_mv = 415.7718636948869
write0_held_mv = 799.9958636940828
write1_ns = 0.5327843369409493
write1_margin_mv = 421.90689494211773
write1_held_mv = 799.9613783676986
margin_mv = 415.7718636948869
read0_ns = 1.4233055843824758
read_held0_mv = 799.995863735894
read_q0_mv = 26.67383243229378
read_held1_mv = 799.9613699805298
read_q1_mv = 799.9905286544287
halfselect_qb_mv = 79.72173850618923
halfselect_duty_max = 0.9952520644292235
halfselect_held1_mv = 799.961376378917
snm0_mv = 375.6441324170586
snm1_mv = 162.27373054938525
leak_q1_pa = 1.6815769696837402
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.1183294878156467

[nominal.fs]
write0_ns = 0.39637996390892916
write0_margin_mv = 413.34914622422156
write0_held_mv = 799.9999810996873
write1_ns = 0.7153493673293383
write1_margin_mv = 396.6711336651381
write1_held_mv = 797.1407498808367
margin_mv = 396.6711336651381
read0_ns = 2.7009200415062367
read_held0_mv = 799.9999811002106
read_q0_mv = 61.624421431280645
read_held1_mv = 797.1407495184217
read_q1_mv = 799.9999807934493
halfselect_qb_mv = 101.9038800705468
halfselect_duty_max = 0.9625719767063856
halfselect_held1_mv = 797.1407495378195
snm0_mv = 462.8372021246522
snm1_mv = 106.31442651902412
leak_q1_pa = 0.06040849244437485
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.25889451850089584

[fault_snm1_mv]
tt = 168.31999808932193
ss = 196.82773694272487
ff = 128.02710547190702
sf = 159.70617622893644
fs = 28.206149470624748
