# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 41
batch = 2
seed = 1
tier = 1
area_um2 = 5.5440000000000005
width_nm = 5040
height_nm = 1100
deck = 2
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 505
l1 = 220
l2 = 250
l3 = 285
l4 = 160
l5 = 260
w3 = 530
w5 = 1050

[violations]
hold_snm0 = -2.4673012144593627
hold_snm1 = -1.0981398741296118
read_held0 = -7.999844972304812
read_held1 = -7.973053535226267
write_t0 = 0.96
write_t1 = -0.98174199286121
halfselect_held1 = -7.97305353529575
halfselect_duty = -0.7880631898939605
write_read_16x2 = 3.885612013669072

[nominal]

[nominal.tt]
write0_ns = 0.4178657462184958
write0_margin_mv = 417.4696580563078
write0_held_mv = 799.9993481615076
write1_ns = 0.6463832375559235
write1_margin_mv = 426.07250490186743
write1_held_mv = 799.765741084838
margin_mv = 417.4696580563078
read0_ns = 3.403636412034814
read_held0_mv = 799.9993482026282
read_q0_mv = 60.838468410436136
read_held1_mv = 799.7657409982503
read_q1_mv = 799.9998799804919
halfselect_qb_mv = 102.3144862212587
halfselect_duty_max = 0.9984781611710787
halfselect_held1_mv = 799.765741109745
snm0_mv = 425.435375039017
snm1_mv = 244.15641334589526
leak_q1_pa = 0.09134208146799327
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.9603983358164903

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -288.5612013669072
write0_held_mv = 799.9996133523675
write1_ns = 0.6883327753587594
write1_margin_mv = 425.6248832930084
write1_held_mv = 799.1301156348137
margin_mv = -288.5612013669072
read0_ns = 42.125000000000014
read_held0_mv = 799.9996132439283
read_q0_mv = 54.40114862788004
read_held1_mv = 799.1301165840453
read_q1_mv = 799.9999117629472
halfselect_qb_mv = 100.81767561393497
halfselect_duty_max = 0.9949542721733451
halfselect_held1_mv = 799.1301166641739
snm0_mv = 427.9062450190912
snm1_mv = 242.94427639058608
leak_q1_pa = 0.0320349215904292
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 4.858505302968018

[nominal.ff]
write0_ns = 0.2711924046890477
write0_margin_mv = 417.03639407666316
write0_held_mv = 799.9985960231238
write1_ns = 0.5738699568954075
write1_margin_mv = 409.80208203152426
write1_held_mv = 799.84933368608
margin_mv = 409.80208203152426
read0_ns = 2.163880986966518
read_held0_mv = 799.9985961093994
read_q0_mv = 67.79498036740239
read_held1_mv = 799.8493335909048
read_q1_mv = 799.9997710460534
halfselect_qb_mv = 107.8553598522331
halfselect_duty_max = 0.9989962857216597
halfselect_held1_mv = 799.8493338157858
snm0_mv = 419.51012325532304
snm1_mv = 242.99474333931886
leak_q1_pa = 0.35143762899814135
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 1.106042485237992

[nominal.sf]
write0_ns = 0.23217740658278885
write0_margin_mv = 416.32652666543163
write0_held_mv = 799.9844962959455
write1_ns = 0.4912013284772172
write1_margin_mv = 425.184463376706
write1_held_mv = 799.9600094952776
margin_mv = 416.32652666543163
read0_ns = 16.339609634419915
read_held0_mv = 799.9844972304812
read_q0_mv = 50.02056752496406
read_held1_mv = 799.9600086315202
read_q1_mv = 799.996468272516
halfselect_qb_mv = 102.32314591139948
halfselect_duty_max = 0.994160134345293
halfselect_held1_mv = 799.9600124854346
snm0_mv = 306.7301214459363
snm1_mv = 183.91738283744385
leak_q1_pa = 0.6541386356195833
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 1.2130398033196643

[nominal.fs]
write0_ns = 0.8738791891872637
write0_margin_mv = 409.73176271652096
write0_held_mv = 799.9999714025186
write1_ns = 0.9129003569395024
write1_margin_mv = 395.78273989940317
write1_held_mv = 797.3053486364829
margin_mv = 395.78273989940317
read0_ns = 7.945719850723137
read_held0_mv = 799.9999714035401
read_q0_mv = 51.23365187244999
read_held1_mv = 797.3053535226267
read_q1_mv = 799.9999947610911
halfselect_qb_mv = 110.74542190305216
halfselect_duty_max = 0.9907063189893961
halfselect_held1_mv = 797.305353529575
snm0_mv = 426.73035883407033
snm1_mv = 169.81398741296118
leak_q1_pa = 0.0178761085795065
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07661189896474174

[fault_snm1_mv]
tt = 171.5636633822236
ss = 34.3913152087582
ff = 169.3407591042272
sf = 179.51908048920063
fs = 5.980529277900259e-07
