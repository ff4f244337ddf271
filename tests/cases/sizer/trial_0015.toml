# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 15
batch = 0
seed = 1
tier = 1
area_um2 = 6.4612
width_nm = 5570
height_nm = 1160
deck = 2
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 815
l1 = 290
l2 = 160
l3 = 300
l4 = 300
l5 = 335
w3 = 975
w5 = 515

[violations]
hold_snm0 = -2.301189921278911
hold_snm1 = -1.3333080965615138
read_held0 = -7.999763405328459
read_held1 = -7.987020613220755
write_t0 = 0.96
write_t1 = -0.983468356830598
halfselect_held1 = -7.987020613261494
halfselect_duty = -0.8671689098179336
write_read_16x2 = 3.7522550668610233

[nominal]

[nominal.tt]
write0_ns = 98.0
write0_margin_mv = -268.67037454402066
write0_held_mv = 799.998369225546
write1_ns = 0.5926106126730986
write1_margin_mv = 423.5668046587706
write1_held_mv = 799.9201128433638
margin_mv = -268.67037454402066
read0_ns = 42.125000000000014
read_held0_mv = 799.9983690835463
read_q0_mv = 53.626679182234874
read_held1_mv = 799.9201127592743
read_q1_mv = 799.9999189117265
halfselect_qb_mv = 78.89811620393193
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.9201128144457
snm0_mv = 407.63972883142384
snm1_mv = 245.44288417804808
leak_q1_pa = 0.05846668635345331
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.8950127913187709

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -275.22550668610234
write0_held_mv = 799.9984851610557
write1_ns = 0.526955265707528
write1_margin_mv = 422.563835058534
write1_held_mv = 799.828525440069
margin_mv = -275.22550668610234
read0_ns = 42.125000000000014
read_held0_mv = 799.9984839546462
read_q0_mv = 43.477389991109014
read_held1_mv = 799.8285253008459
read_q1_mv = 799.9998862641627
halfselect_qb_mv = 78.26806022227973
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8285253727187
snm0_mv = 397.65645102140377
snm1_mv = 236.45556796634605
leak_q1_pa = 0.03451340775673106
peer_leak_pa = 0.00659173236827737
leak_ratio_q1 = 5.235863021809928

[nominal.ff]
write0_ns = 0.2976492447925647
write0_margin_mv = 414.66783033088086
write0_held_mv = 799.9981372523491
write1_ns = 0.5910333695260306
write1_margin_mv = 411.0711184631135
write1_held_mv = 799.8745953105948
margin_mv = 411.0711184631135
read0_ns = 3.078213840812836
read_held0_mv = 799.9981373477801
read_q0_mv = 64.59088858226876
read_held1_mv = 799.8745952515346
read_q1_mv = 799.9999375383632
halfselect_qb_mv = 79.70149305236042
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.874595288888
snm0_mv = 418.66434343942
snm1_mv = 253.1702755032017
leak_q1_pa = 0.10076228046385083
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.3171168466021538

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -137.71208220465215
write0_held_mv = 799.976362183894
write1_ns = 0.3864328290243577
write1_margin_mv = 422.5503073683886
write1_held_mv = 799.9787881261178
margin_mv = -137.71208220465215
read0_ns = 42.125000000000014
read_held0_mv = 799.9763405328459
read_q0_mv = 46.68868585454336
read_held1_mv = 799.9787871065347
read_q1_mv = 799.9987788677423
halfselect_qb_mv = 79.2708699836108
halfselect_duty_max = 0.9986168909817934
halfselect_held1_mv = 799.9787880387559
snm0_mv = 290.1189921278911
snm1_mv = 193.3308096561514
leak_q1_pa = 0.21670837867249215
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.40186361203607235

[nominal.fs]
write0_ns = 1.05180749474955
write0_margin_mv = 407.6539680649379
write0_held_mv = 799.999884396051
write1_ns = 0.826582158470103
write1_margin_mv = 398.43173245347816
write1_held_mv = 798.70206147137
margin_mv = 398.43173245347816
read0_ns = 8.394683208559627
read_held0_mv = 799.9998843976974
read_q0_mv = 37.55967788589176
read_held1_mv = 798.7020613220756
read_q1_mv = 799.9999934681507
halfselect_qb_mv = 80.2179145808926
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.7020613261494
snm0_mv = 458.76646940788123
snm1_mv = 218.79105427688785
leak_q1_pa = 0.019640105514140416
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.08417188632604129

[fault_snm1_mv]
tt = 221.93397234838105
ss = 220.89703964099422
ff = 216.6231587470171
sf = 190.99325076755736
fs = 125.13925311361842
