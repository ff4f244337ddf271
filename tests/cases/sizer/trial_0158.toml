# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 158
batch = 9
seed = 1
tier = 2
area_um2 = 6.124600000000001
width_nm = 5420
height_nm = 1130
deck = 3
place = 1
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 245
l2 = 260
l3 = 285
l4 = 285
l5 = 195
w3 = 900
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 440.7908228549808
misses = 0
mean = 466.0584029753044
sigma = 11.354207883496173

[screen.rows."hold_snm1@ss"]
worst = 206.6947045516841
misses = 0
mean = 226.42108438559262
sigma = 8.05358298287407

[screen.rows."read_held0@ss"]
worst = 799.9995364408011
misses = 0
mean = 799.9997202133907
sigma = 8.392407281694948e-05

[screen.rows."read_held1@ss"]
worst = 799.5261112133641
misses = 0
mean = 799.6876712634296
sigma = 0.07608504103110207

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 16.848393794892832
sigma = 37.07273847740325

[screen.rows."write_t1@ss"]
worst = 0.7826791914121287
misses = 0
mean = 0.7222532974545862
sigma = 0.03326063020284094

[screen.rows."halfselect_held1@ss"]
worst = 799.5261113244351
misses = 0
mean = 799.6876713134945
sigma = 0.07608504359759731

[screen.rows."halfselect_duty@ss"]
worst = 0.9989688061177731
misses = 0
mean = 0.9997218613668034
sigma = 0.00028608259305345325
edge = 0.9988636135876431

[screen.rows."write_read_16x2@ss"]
worst = -240.10595601897256
misses = 4
mean = 303.2323612979194
sigma = 209.10917249556638

[violations]
hold_snm0 = -3.1934699883241677
hold_snm1 = -0.39699945640605167
read_held0 = -7.999960894744503
read_held1 = -7.967972424211531
write_t0 = -0.9831678032815543
write_t1 = -0.983776240811022
halfselect_held1 = -7.967972424415936
halfselect_duty = -0.43461251719295935
write_read_16x2 = -2.9727759507506453

[nominal]

[nominal.tt]
write0_ns = 0.42433689781118744
write0_margin_mv = 418.48787244869465
write0_held_mv = 799.9997426506026
write1_ns = 0.6416724916092562
write1_margin_mv = 425.1227781938861
write1_held_mv = 799.8679652234686
margin_mv = 418.48787244869465
read0_ns = 3.572117095117804
read_held0_mv = 799.9997426585442
read_q0_mv = 53.51794868647294
read_held1_mv = 799.8679651105439
read_q1_mv = 799.9999317445642
halfselect_qb_mv = 79.69245458114722
halfselect_duty_max = 0.9993481859564781
halfselect_held1_mv = 799.8679651554011
snm0_mv = 486.1298840902762
snm1_mv = 219.11347123424855
leak_q1_pa = 0.05742715331047421
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 1.8612149664071065

[nominal.ss]
write0_ns = 0.601010435252789
write0_margin_mv = 416.8921523232833
write0_held_mv = 799.9997074264819
write1_ns = 0.7348609024970045
write1_margin_mv = 424.34917858366794
write1_held_mv = 799.7272037410194
margin_mv = 416.8921523232833
read0_ns = 14.21421939164577
read_held0_mv = 799.9997074353713
read_q0_mv = 50.15033419918915
read_held1_mv = 799.7272036510697
read_q1_mv = 799.9999033670239
halfselect_qb_mv = 79.16396103896109
halfselect_duty_max = 0.9998500971123576
halfselect_held1_mv = 799.7272037108683
snm0_mv = 464.95122548466713
snm1_mv = 227.68798760037959
leak_q1_pa = 0.03362002516660301
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 5.10016447368421

[nominal.ff]
write0_ns = 0.3155123809574434
write0_margin_mv = 418.49394230713807
write0_held_mv = 799.9997481785872
write1_ns = 0.5936486592347023
write1_margin_mv = 410.72183018145694
write1_held_mv = 799.8020379484296
margin_mv = 410.72183018145694
read0_ns = 2.571266547339178
read_held0_mv = 799.9997481858683
read_q0_mv = 56.4007021066138
read_held1_mv = 799.802037898072
read_q1_mv = 799.9999454705389
halfselect_qb_mv = 80.92733801594197
halfselect_duty_max = 0.9978993618860841
halfselect_held1_mv = 799.8020379318759
snm0_mv = 496.0451583412238
snm1_mv = 195.51779120024963
leak_q1_pa = 0.10548614932937017
peer_leak_pa = 0.3177429023018541
leak_ratio_q1 = 0.331985855750631

[nominal.sf]
write0_ns = 0.243815127070377
write0_margin_mv = 419.30007323768234
write0_held_mv = 799.9960893499782
write1_ns = 0.5718349527107733
write1_margin_mv = 424.19682376228354
write1_held_mv = 799.9701883101903
margin_mv = 419.30007323768234
read0_ns = 5.363027289099605
read_held0_mv = 799.9960894744503
read_q0_mv = 47.45787748070396
read_held1_mv = 799.9701874453406
read_q1_mv = 799.9986851725417
halfselect_qb_mv = 79.74205438729507
halfselect_duty_max = 0.9983511948958039
halfselect_held1_mv = 799.9701884415568
snm0_mv = 379.3469988324168
snm1_mv = 191.48013240322717
leak_q1_pa = 0.26823465323899676
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.4974164394071603

[nominal.fs]
write0_ns = 0.8416098359222861
write0_margin_mv = 411.6618356816134
write0_held_mv = 799.9999821337125
write1_ns = 0.8111879594489011
write1_margin_mv = 397.27759507506454
write1_held_mv = 796.7972430815031
margin_mv = 397.27759507506454
read0_ns = 7.552976276376256
read_held0_mv = 799.9999821339698
read_q0_mv = 44.72448260048997
read_held1_mv = 796.7972424211531
read_q1_mv = 799.999995205139
halfselect_qb_mv = 109.57552826956034
halfselect_duty_max = 0.955361251719296
halfselect_held1_mv = 796.7972424415935
snm0_mv = 454.68432453898896
snm1_mv = 99.69994564060516
leak_q1_pa = 0.022902903532018293
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.09815530732487036

[fault_snm1_mv]
tt = 166.3819801583549
ss = 196.99087304681154
ff = 121.91102671367571
sf = 187.48148727033094
fs = 19.938528526052657
