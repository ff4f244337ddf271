# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 21
batch = 1
seed = 1
tier = 2
area_um2 = 5.853400000000001
width_nm = 5180
height_nm = 1130
deck = 1
place = 0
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
hold_snm0 = -3.15644140369096
hold_snm1 = -0.4632087413486451
read_held0 = -7.999958637361529
read_held1 = -7.971407495669708
write_t0 = -0.9920724007925164
write_t1 = -0.9856930126646174
halfselect_held1 = -7.97140749612544
halfselect_duty = -0.504988568782806
write_read_16x2 = -2.966711386310866

[nominal]

[nominal.tt]
write0_ns = 0.2204948034433123
write0_margin_mv = 416.8466620297884
write0_held_mv = 799.9997271112844
write1_ns = 0.6086829530783007
write1_margin_mv = 423.07407914674013
write1_held_mv = 799.867119337136
margin_mv = 416.8466620297884
read0_ns = 1.6123713387642908
read_held0_mv = 799.9997271258304
read_q0_mv = 69.06800896798308
read_held1_mv = 799.8671189609355
read_q1_mv = 799.9996124732492
halfselect_qb_mv = 79.67967875207543
halfselect_duty_max = 0.9989544246345758
halfselect_held1_mv = 799.8671191844583
snm0_mv = 490.03989073375504
snm1_mv = 210.70466360406948
leak_q1_pa = 0.2857942967568819
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 9.262662870455616

[nominal.ss]
write0_ns = 0.33546940296841576
write0_margin_mv = 416.3087309349112
write0_held_mv = 799.9996956705093
write1_ns = 0.6753966133236418
write1_margin_mv = 422.3886087172214
write1_held_mv = 799.7182744580847
margin_mv = 416.3087309349112
read0_ns = 4.226833627386924
read_held0_mv = 799.999695684585
read_q0_mv = 57.24214637727549
read_held1_mv = 799.718274117949
read_q1_mv = 799.9997750837802
halfselect_qb_mv = 79.23743185947916
halfselect_duty_max = 0.9992238432168961
halfselect_held1_mv = 799.71827425751
snm0_mv = 463.5247518404746
snm1_mv = 222.83679341743272
leak_q1_pa = 0.07611805337513072
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 11.544275672120365

[nominal.ff]
write0_ns = 0.14314655821446998
write0_margin_mv = 415.58275416138304
write0_held_mv = 799.9997292625608
write1_ns = 0.5523341844166936
write1_margin_mv = 409.5297752983955
write1_held_mv = 799.8127154751317
margin_mv = 409.5297752983955
read0_ns = 1.1933404954174165
read_held0_mv = 799.9997292777974
read_q0_mv = 78.56912960749501
read_held1_mv = 799.812714808052
read_q1_mv = 799.9992821940386
halfselect_qb_mv = 80.79272675232164
halfselect_duty_max = 0.9975571054965258
halfselect_held1_mv = 799.8127152069192
snm0_mv = 510.52719671691426
snm1_mv = 189.932711187197
leak_q1_pa = 1.098970876833271
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.45865712213608

[nominal.sf]
write0_ns = 0.1192293091392358
write0_margin_mv = 415.77186508996954
write0_held_mv = 799.9958636936823
write1_ns = 0.5327841751688283
write1_margin_mv = 421.90538777966947
write1_held_mv = 799.9613783669787
margin_mv = 415.77186508996954
read0_ns = 1.4233117120892587
read_held0_mv = 799.995863736153
read_q0_mv = 26.673832432143303
read_held1_mv = 799.9613699797814
read_q1_mv = 799.9905286542383
halfselect_qb_mv = 79.72292044704723
halfselect_duty_max = 0.9952372880652547
halfselect_held1_mv = 799.9613763795836
snm0_mv = 375.64414036909596
snm1_mv = 162.273828282619
leak_q1_pa = 1.6815770895758775
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.118329710144564

[nominal.fs]
write0_ns = 0.3963799603741851
write0_margin_mv = 413.349146224256
write0_held_mv = 799.9999810996887
write1_ns = 0.7153493667691322
write1_margin_mv = 396.6711386310866
write1_held_mv = 797.1407495840496
margin_mv = 396.6711386310866
read0_ns = 2.700944819027697
read_held0_mv = 799.9999811002331
read_q0_mv = 61.62442143126717
read_held1_mv = 797.1407495669708
read_q1_mv = 799.9999807934972
halfselect_qb_mv = 101.82184376912103
halfselect_duty_max = 0.9623988568782806
halfselect_held1_mv = 797.140749612544
snm0_mv = 462.8372033391981
snm1_mv = 106.32087413486451
leak_q1_pa = 0.06041208386407121
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.25890991035782523

[fault_snm1_mv]
tt = 168.31998851458354
ss = 196.832286219438
ff = 128.027105500852
sf = 159.70617622165827
fs = 28.206149473049678
