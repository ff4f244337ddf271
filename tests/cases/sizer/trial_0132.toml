# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 132
batch = 8
seed = 1
tier = 1
area_um2 = 6.215000000000001
width_nm = 5500
height_nm = 1130
deck = 1
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 305
l2 = 260
l3 = 215
l4 = 285
l5 = 300
w3 = 640
w5 = 710

[violations]
hold_snm0 = -2.3867914814464024
hold_snm1 = -1.2445287708791064
read_held0 = -7.999841159326488
read_held1 = -7.985997044847579
write_t0 = 0.96
write_t1 = -0.9852563640857397
halfselect_held1 = -7.985997044913397
halfselect_duty = -0.859761319071054
write_read_16x2 = 3.6185128055809654

[nominal]

[nominal.tt]
write0_ns = 0.23643017621457751
write0_margin_mv = 418.7317863197714
write0_held_mv = 799.9989176984544
write1_ns = 0.6116332081825533
write1_margin_mv = 423.9485690954753
write1_held_mv = 799.8952352450183
margin_mv = 418.7317863197714
read0_ns = 6.603121169618888
read_held0_mv = 799.9989177902975
read_q0_mv = 72.81630099186992
read_held1_mv = 799.8952350132231
read_q1_mv = 799.999789720707
halfselect_qb_mv = 79.527890112955
halfselect_duty_max = 0.9999471455812454
halfselect_held1_mv = 799.895235134859
snm0_mv = 411.0992537816351
snm1_mv = 246.93709558400633
leak_q1_pa = 0.3468182951402522
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 11.239833608339653

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -261.85128055809656
write0_held_mv = 799.9989555124273
write1_ns = 0.5627072018281183
write1_margin_mv = 423.23858270976143
write1_held_mv = 799.7639913250055
margin_mv = -261.85128055809656
read0_ns = 42.125000000000014
read_held0_mv = 799.9989548206478
read_q0_mv = 56.33019855030455
read_held1_mv = 799.7639910880223
read_q1_mv = 799.9997953707605
halfselect_qb_mv = 79.08428354995621
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7639912099013
snm0_mv = 398.60467171743323
snm1_mv = 237.90239302157147
leak_q1_pa = 0.12032498666888106
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 18.248522056312176

[nominal.ff]
write0_ns = 0.16143948077768755
write0_margin_mv = 416.8276516455498
write0_held_mv = 799.9988258646406
write1_ns = 0.5653611654873032
write1_margin_mv = 410.05716882195895
write1_held_mv = 799.8644349892726
margin_mv = 410.05716882195895
read0_ns = 1.252916694030688
read_held0_mv = 799.99882597748
read_q0_mv = 85.63817356605935
read_held1_mv = 799.8644347655659
read_q1_mv = 799.9997650354336
halfselect_qb_mv = 80.36737282848316
halfselect_duty_max = 0.999870028346777
halfselect_held1_mv = 799.8644348942169
snm0_mv = 423.59587701289195
snm1_mv = 253.1612192288265
leak_q1_pa = 0.9986358727704513
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 3.1428849904837937

[nominal.sf]
write0_ns = 0.12708073551179844
write0_margin_mv = 271.01996847850455
write0_held_mv = 799.9841155755216
write1_ns = 0.38509476248647445
write1_margin_mv = 422.89421838276974
write1_held_mv = 799.9703892801597
margin_mv = 271.01996847850455
read0_ns = 23.961301965473453
read_held0_mv = 799.9841159326488
read_q0_mv = 31.536122365864948
read_held1_mv = 799.9703855248088
read_q1_mv = 799.9961563016939
halfselect_qb_mv = 79.81485841666598
halfselect_duty_max = 0.9978761319071054
halfselect_held1_mv = 799.9703880376302
snm0_mv = 298.67914814464024
snm1_mv = 184.45287708791065
leak_q1_pa = 1.5414646701589612
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.8584897755940064

[nominal.fs]
write0_ns = 0.4182099834990325
write0_margin_mv = 414.4959339916087
write0_held_mv = 799.9999248111786
write1_ns = 0.7371817957130133
write1_margin_mv = 396.90269271815424
write1_held_mv = 798.5997044982367
margin_mv = 396.90269271815424
read0_ns = 2.5132915740992274
read_held0_mv = 799.999924814078
read_q0_mv = 60.17955608811018
read_held1_mv = 798.5997044847579
read_q1_mv = 799.9999870883248
halfselect_qb_mv = 81.29930854681484
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.5997044913397
snm0_mv = 441.9218344424279
snm1_mv = 219.01214077982
leak_q1_pa = 0.08395325952790281
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.35980104489565157

[fault_snm1_mv]
tt = 224.3683998353166
ss = 223.8644921690098
ff = 216.46958188455426
sf = 181.93982605601673
fs = 130.62473678684123
