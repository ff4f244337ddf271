# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 130
batch = 8
seed = 1
tier = 1
area_um2 = 5.5545
width_nm = 5290
height_nm = 1050
deck = 0
place = 2
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 505
l1 = 185
l2 = 270
l3 = 200
l4 = 160
l5 = 320
w3 = 470
w5 = 1140

[violations]
hold_snm0 = -2.1275237690865474
hold_snm1 = -1.287835746758192
read_held0 = -7.999704344388339
read_held1 = -7.975304263370667
write_t0 = 0.96
write_t1 = -0.9828104270871169
halfselect_held1 = -7.975304263401951
halfselect_duty = -0.8314395294934507
write_read_16x2 = 4.482533977188039

[nominal]

[nominal.tt]
write0_ns = 0.3187059187428858
write0_margin_mv = 418.4074152360129
write0_held_mv = 799.9987093681196
write1_ns = 0.6227232654619428
write1_margin_mv = 427.3265987726144
write1_held_mv = 799.7627858806235
margin_mv = 418.4074152360129
read0_ns = 8.161730337274122
read_held0_mv = 799.998709516292
read_q0_mv = 74.9651833807533
read_held1_mv = 799.762785821387
read_q1_mv = 799.9998761750787
halfselect_qb_mv = 102.31067415730345
halfselect_duty_max = 0.9989581778645515
halfselect_held1_mv = 799.7627859281278
snm0_mv = 385.48116510624357
snm1_mv = 270.0186381522458
leak_q1_pa = 0.2398242195111866
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 7.773143853138793

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -348.2533977188039
write0_held_mv = 799.9992958038716
write1_ns = 0.5582545733066127
write1_margin_mv = 427.26453177455204
write1_held_mv = 799.1072363773444
margin_mv = -348.2533977188039
read0_ns = 42.125000000000014
read_held0_mv = 799.9992946068852
read_q0_mv = 71.28157088955356
read_held1_mv = 799.1072362909022
read_q1_mv = 799.9999378731895
halfselect_qb_mv = 100.59778534923348
halfselect_duty_max = 0.9969733655452728
halfselect_held1_mv = 799.107236342992
snm0_mv = 394.43411563302743
snm1_mv = 267.6330238212432
leak_q1_pa = 0.04641599604671143
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 7.039463299131808

[nominal.ff]
write0_ns = 0.21876393782768488
write0_margin_mv = 416.2747773491747
write0_held_mv = 799.9970391749501
write1_ns = 0.5473407146929361
write1_margin_mv = 408.98509181932485
write1_held_mv = 799.8519298190713
margin_mv = 408.98509181932485
read0_ns = 1.2664421844723819
read_held0_mv = 799.9970394932369
read_q0_mv = 80.10426145022073
read_held1_mv = 799.8519297207592
read_q1_mv = 799.9997280780893
halfselect_qb_mv = 107.81847055475065
halfselect_duty_max = 0.9995491141453385
halfselect_held1_mv = 799.851929952442
snm0_mv = 372.0182655388303
snm1_mv = 270.8924310429402
leak_q1_pa = 1.3051765535447952
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 4.107623120614859

[nominal.sf]
write0_ns = 0.18445579238973941
write0_margin_mv = 362.8187440659281
write0_held_mv = 799.9704334214795
write1_ns = 0.39689447810717127
write1_margin_mv = 426.6503525497984
write1_held_mv = 799.9568558875746
margin_mv = 362.8187440659281
read0_ns = 19.148393264086323
read_held0_mv = 799.9704344388339
read_q0_mv = 35.555134753722854
read_held1_mv = 799.9568540073066
read_q1_mv = 799.9943188772232
halfselect_qb_mv = 102.32156860914547
halfselect_duty_max = 0.9950439529493451
halfselect_held1_mv = 799.9568595351552
snm0_mv = 272.75237690865475
snm1_mv = 188.7835746758192
leak_q1_pa = 2.23391314127519
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.142565183308232

[nominal.fs]
write0_ns = 0.5601276781002991
write0_margin_mv = 413.6608248793147
write0_held_mv = 799.9999430589869
write1_ns = 0.8594786456441597
write1_margin_mv = 394.3520913077713
write1_held_mv = 797.5304263414438
margin_mv = 394.3520913077713
read0_ns = 3.4407363727787867
read_held0_mv = 799.9999430634803
read_q0_mv = 74.56534981216228
read_held1_mv = 797.5304263370667
read_q1_mv = 799.9999962694445
halfselect_qb_mv = 107.89926873857412
halfselect_duty_max = 0.997555011883378
halfselect_held1_mv = 797.5304263401952
snm0_mv = 383.4826788719524
snm1_mv = 225.82644003852087
leak_q1_pa = 0.03132064919919575
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.13423136256342583

[fault_snm1_mv]
tt = 212.14910703728154
ss = 48.6713352044403
ff = 217.19154152122022
sf = 184.5176180828384
fs = 41.3134832901957
