# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 25
batch = 1
seed = 1
tier = 1
area_um2 = 5.608050000000001
width_nm = 5145
height_nm = 1090
deck = 2
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 490
l1 = 175
l2 = 175
l3 = 250
l4 = 150
l5 = 340
w3 = 1065
w5 = 430

[violations]
hold_snm0 = -2.2125589647730095
hold_snm1 = -1.0104177669813441
read_held0 = -7.999557968512245
read_held1 = -7.974155645206362
write_t0 = 0.96
write_t1 = -0.9821686742668914
halfselect_held1 = -7.974155645300538
halfselect_duty = -0.7692530815899368
write_read_16x2 = 4.5502662132741385

[nominal]

[nominal.tt]
write0_ns = 0.3084472432676755
write0_margin_mv = 415.04933697255746
write0_held_mv = 799.9984431792464
write1_ns = 0.6233009288516485
write1_margin_mv = 426.287517239182
write1_held_mv = 799.8217115689038
margin_mv = 415.04933697255746
read0_ns = 8.010089940747932
read_held0_mv = 799.9984432851866
read_q0_mv = 69.93342098576511
read_held1_mv = 799.8217114807153
read_q1_mv = 799.9998094703212
halfselect_qb_mv = 106.10686385431828
halfselect_duty_max = 0.9987468663603067
halfselect_held1_mv = 799.8217116861749
snm0_mv = 419.158560324122
snm1_mv = 233.7336214417333
leak_q1_pa = 0.25460692958547043
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 8.25227866354643

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -355.0266213274138
write0_held_mv = 799.9993040713944
write1_ns = 0.6001090030689653
write1_margin_mv = 426.0796696550667
write1_held_mv = 799.2445396584021
margin_mv = -355.0266213274138
read0_ns = 42.125000000000014
read_held0_mv = 799.9993034614597
read_q0_mv = 56.6559889561617
read_held1_mv = 799.2445389704136
read_q1_mv = 799.9999348417098
halfselect_qb_mv = 102.51369216241746
halfselect_duty_max = 0.9986919546499848
halfselect_held1_mv = 799.2445390410767
snm0_mv = 432.5647791589786
snm1_mv = 233.23093918250913
leak_q1_pa = 0.03460800542253677
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 5.2486600477759815

[nominal.ff]
write0_ns = 0.18978333945156045
write0_margin_mv = 413.4651277134932
write0_held_mv = 799.9957048502056
write1_ns = 0.5362647287978746
write1_margin_mv = 409.09057114631867
write1_held_mv = 799.8693982964945
margin_mv = 409.09057114631867
read0_ns = 1.217507216040076
read_held0_mv = 799.9957052155587
read_q0_mv = 86.20614672827514
read_held1_mv = 799.8693981491564
read_q1_mv = 799.9994270539029
halfselect_qb_mv = 112.29793081645566
halfselect_duty_max = 0.9984133541584015
halfselect_held1_mv = 799.8693987571912
snm0_mv = 403.6564091988911
snm1_mv = 230.08710524831403
leak_q1_pa = 1.7671851937524352
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 5.561707342539943

[nominal.sf]
write0_ns = 0.1587144460329437
write0_margin_mv = 350.842044620013
write0_held_mv = 799.9557957475813
write1_ns = 0.3822785720248021
write1_margin_mv = 425.38745918829903
write1_held_mv = 799.9674530405315
margin_mv = 350.842044620013
read0_ns = 20.015105496761777
read_held0_mv = 799.9557968512245
read_q0_mv = 34.65606348440072
read_held1_mv = 799.9674508507229
read_q1_mv = 799.9922202050205
halfselect_qb_mv = 106.53954605010246
halfselect_duty_max = 0.9888253081589937
halfselect_held1_mv = 799.9674608002152
snm0_mv = 281.25589647730095
snm1_mv = 168.54085351309953
leak_q1_pa = 2.6338599846324837
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.884250560592437

[nominal.fs]
write0_ns = 0.6696739149697866
write0_margin_mv = 409.02483835797506
write0_held_mv = 799.9999411818782
write1_ns = 0.8915662866554328
write1_margin_mv = 394.8335014891375
write1_held_mv = 797.4155647583418
margin_mv = 394.8335014891375
read0_ns = 5.286911711006795
read_held0_mv = 799.9999411835339
read_q0_mv = 54.468143157553726
read_held1_mv = 797.4155645206362
read_q1_mv = 799.9999942264923
halfselect_qb_mv = 113.38955026455037
halfselect_duty_max = 0.9938704026862979
halfselect_held1_mv = 797.4155645300538
snm0_mv = 436.12596485482294
snm1_mv = 161.0417766981344
leak_q1_pa = 0.030440311423537515
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1304584861332114

[fault_snm1_mv]
tt = 160.6066028204593
ss = 56.30119459790471
ff = 158.6753792876365
sf = 163.5864890274754
fs = 5.387617617866193e-07
