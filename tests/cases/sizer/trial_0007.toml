# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 7
batch = 0
seed = 1
tier = 1
area_um2 = 6.560700000000001
width_nm = 5755
height_nm = 1140
deck = 1
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 825
l1 = 255
l2 = 290
l3 = 210
l4 = 290
l5 = 320
w3 = 430
w5 = 1005

[violations]
hold_snm0 = -2.1983053306059106
hold_snm1 = -1.2976197269528202
read_held0 = -7.9997919854035136
read_held1 = -7.986694877429529
write_t0 = 0.96
write_t1 = -0.9856191092247059
halfselect_held1 = -7.986694877469762
halfselect_duty = -0.8636578423380847
write_read_16x2 = 3.6359487388581426

[nominal]

[nominal.tt]
write0_ns = 0.23811492400008127
write0_margin_mv = 410.2848308183412
write0_held_mv = 799.998509903262
write1_ns = 0.5692279619912171
write1_margin_mv = 424.10824234699675
write1_held_mv = 799.9024082087324
margin_mv = 410.2848308183412
read0_ns = 20.000191139584587
read_held0_mv = 799.9985100506053
read_q0_mv = 70.4509113738504
read_held1_mv = 799.9024079995576
read_q1_mv = 799.9998300868524
halfselect_qb_mv = 79.44067846090972
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.9024080915434
snm0_mv = 383.8255757310026
snm1_mv = 263.64512158612115
leak_q1_pa = 0.3020246813062455
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 9.78917517078519

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -263.59487388581425
write0_held_mv = 799.9985320133713
write1_ns = 0.5347281021106625
write1_margin_mv = 423.3254143716656
write1_held_mv = 799.7851922823563
margin_mv = -263.59487388581425
read0_ns = 42.125000000000014
read_held0_mv = 799.998530364791
read_q0_mv = 52.408359936642896
read_held1_mv = 799.785192094692
read_q1_mv = 799.9998478840376
halfselect_qb_mv = 78.99000601142176
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7851921788422
snm0_mv = 372.9673143315403
snm1_mv = 255.43498250455633
leak_q1_pa = 0.10550805021325438
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 16.005855359463148

[nominal.ff]
write0_ns = 0.16446486320289466
write0_margin_mv = 418.14123263444446
write0_held_mv = 799.9983945726116
write1_ns = 0.5576260147076937
write1_margin_mv = 410.4947121059036
write1_held_mv = 799.8675125226973
margin_mv = 410.4947121059036
read0_ns = 1.2205490507364516
read_held0_mv = 799.9983947431574
read_q0_mv = 80.90606935941616
read_held1_mv = 799.8675123095746
read_q1_mv = 799.999798954518
halfselect_qb_mv = 80.19382332356679
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8675124107828
snm0_mv = 394.1267117911589
snm1_mv = 269.6966130020116
leak_q1_pa = 0.8625600234068997
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 2.7146448722883276

[nominal.sf]
write0_ns = 0.1342777079885753
write0_margin_mv = 135.46315408511262
write0_held_mv = 799.9792013953974
write1_ns = 0.3709456053021256
write1_margin_mv = 423.0965472033701
write1_held_mv = 799.9712565261576
margin_mv = 135.46315408511262
read0_ns = 36.872268486995594
read_held0_mv = 799.9791985403514
read_q0_mv = 26.68874397130791
read_held1_mv = 799.9712524450321
read_q1_mv = 799.9959819691888
halfselect_qb_mv = 79.70713763587923
halfselect_duty_max = 0.9982657842338085
halfselect_held1_mv = 799.9712549249738
snm0_mv = 279.83053306059105
snm1_mv = 189.76197269528203
leak_q1_pa = 1.4267755813618388
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.6458237999612364

[nominal.fs]
write0_ns = 0.412958143100127
write0_margin_mv = 416.4089171448988
write0_held_mv = 799.9998923935321
write1_ns = 0.719044538764706
write1_margin_mv = 397.35681722122587
write1_held_mv = 798.6694877528306
margin_mv = 397.35681722122587
read0_ns = 2.3191313632731294
read_held0_mv = 799.9998923996536
read_q0_mv = 64.06336473668888
read_held1_mv = 798.6694877429529
read_q1_mv = 799.9999906380367
halfselect_qb_mv = 80.72264578611174
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.6694877469762
snm0_mv = 414.0295459296829
snm1_mv = 258.2829860810489
leak_q1_pa = 0.0694622311059323
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.29769529580134935

[fault_snm1_mv]
tt = 241.6763853499149
ss = 241.24244469607822
ff = 235.4886722333512
sf = 187.065854585765
fs = 163.57572562740614
