# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 47
batch = 2
seed = 1
tier = 1
area_um2 = 6.5254
width_nm = 5530
height_nm = 1180
deck = 3
place = 3
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 345
l2 = 270
l3 = 215
l4 = 265
l5 = 240
w3 = 640
w5 = 740

[violations]
hold_snm0 = -2.7795458679411724
hold_snm1 = -1.002906385472886
read_held0 = -7.999926627370879
read_held1 = -7.982591469679421
write_t0 = 0.96
write_t1 = -0.9850550696776711
halfselect_held1 = -7.982591469782023
halfselect_duty = -0.8178625506758685
write_read_16x2 = 0.8387261091640404

[nominal]

[nominal.tt]
write0_ns = 0.24069974592787702
write0_margin_mv = 418.11419614727646
write0_held_mv = 799.9995158138538
write1_ns = 0.6231471907257458
write1_margin_mv = 423.769755589383
write1_held_mv = 799.8727330509032
margin_mv = 418.11419614727646
read0_ns = 1.7360055426831025
read_held0_mv = 799.9995158500191
read_q0_mv = 76.19562217633293
read_held1_mv = 799.8727328150135
read_q1_mv = 799.9997683599444
halfselect_qb_mv = 80.64518162477353
halfselect_duty_max = 0.999815883114934
halfselect_held1_mv = 799.8727329544187
snm0_mv = 452.75804218349674
snm1_mv = 234.64492112019113
leak_q1_pa = 0.3816517414600984
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 12.370034578729864

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = 16.127389083595954
write0_held_mv = 799.9994950477334
write1_ns = 0.6161030369197107
write1_margin_mv = 423.0142090692489
write1_held_mv = 799.7151236432436
margin_mv = 16.127389083595954
read0_ns = 42.125000000000014
read_held0_mv = 799.9994950653212
read_q0_mv = 59.27101455307335
read_held1_mv = 799.7151233508215
read_q1_mv = 799.9997668568469
halfselect_qb_mv = 80.0964523281597
halfselect_duty_max = 0.9998465785756707
halfselect_held1_mv = 799.7151234953454
snm0_mv = 434.06487147388236
snm1_mv = 230.08681339326134
leak_q1_pa = 0.13657347822104704
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 20.718223684210525

[nominal.ff]
write0_ns = 0.16701252491114893
write0_margin_mv = 417.13278630218275
write0_held_mv = 799.9995048050873
write1_ns = 0.5707331530603881
write1_margin_mv = 410.3102716066065
write1_held_mv = 799.8477816596325
margin_mv = 410.3102716066065
read0_ns = 1.27709594113702
read_held0_mv = 799.9995048469627
read_q0_mv = 89.38304610590494
read_held1_mv = 799.84778143983
read_q1_mv = 799.9997488543934
halfselect_qb_mv = 81.69607037158835
halfselect_duty_max = 0.9994927076622844
halfselect_held1_mv = 799.8477815833538
snm0_mv = 467.4794766221453
snm1_mv = 232.1714511507995
leak_q1_pa = 1.0672272527517679
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.35875428228261

[nominal.sf]
write0_ns = 0.1334140195733493
write0_margin_mv = 422.2655300362343
write0_held_mv = 799.9926625722292
write1_ns = 0.47641364294237576
write1_margin_mv = 422.62920739616374
write1_held_mv = 799.9663522266403
margin_mv = 422.2655300362343
read0_ns = 6.947030462371288
read_held0_mv = 799.9926627370879
read_q0_mv = 34.67130815413592
read_held1_mv = 799.9663487044843
read_q1_mv = 799.9960648978515
halfselect_qb_mv = 80.83838514766592
halfselect_duty_max = 0.9976522689685225
halfselect_held1_mv = 799.9663513716872
snm0_mv = 337.95458679411723
snm1_mv = 182.16272782118716
leak_q1_pa = 1.5779471913140997
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.9261576160953613

[nominal.fs]
write0_ns = 0.4149663952007536
write0_margin_mv = 414.7010293058053
write0_held_mv = 799.9999673078395
write1_ns = 0.7472465161164479
write1_margin_mv = 397.25112692677465
write1_held_mv = 798.2591469851612
margin_mv = 397.25112692677465
read0_ns = 2.5449839389326456
read_held0_mv = 799.9999673089602
read_q0_mv = 62.407646669637685
read_held1_mv = 798.2591469679421
read_q1_mv = 799.999984568969
halfselect_qb_mv = 85.26166965888696
halfselect_duty_max = 0.9936862550675869
halfselect_held1_mv = 798.2591469782024
snm0_mv = 452.54209855809546
snm1_mv = 160.29063854728858
leak_q1_pa = 0.10011934857556692
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.4290829507648272

[fault_snm1_mv]
tt = 194.31707660214093
ss = 207.15836565063765
ff = 167.70992316294857
sf = 179.04175035825324
fs = 68.49039990424066
