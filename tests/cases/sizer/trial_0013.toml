# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 13
batch = 0
seed = 1
tier = 1
area_um2 = 6.4083
width_nm = 5210
height_nm = 1230
deck = 2
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 610
l1 = 265
l2 = 230
l3 = 195
l4 = 335
l5 = 265
w3 = 420
w5 = 900

[violations]
hold_snm0 = -2.5911738513936045
hold_snm1 = -1.3081833450479687
read_held0 = -7.999908278855892
read_held1 = -7.9854974051083625
write_t0 = 0.96
write_t1 = -0.9853911737153837
halfselect_held1 = -7.985497405132167
halfselect_duty = -0.8641903725862499
write_read_16x2 = 2.459987283402975

[nominal]

[nominal.tt]
write0_ns = 0.22588194668698947
write0_margin_mv = 415.5688234898502
write0_held_mv = 799.999352070681
write1_ns = 0.6181903321592159
write1_margin_mv = 423.47076034314244
write1_held_mv = 799.8879319018889
margin_mv = 415.5688234898502
read0_ns = 1.8634269765321108
read_held0_mv = 799.9993521271986
read_q0_mv = 73.02541101289877
read_held1_mv = 799.8879317568096
read_q1_mv = 799.9998810975575
halfselect_qb_mv = 77.6311440815532
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8879318190475
snm0_mv = 424.04979886687414
snm1_mv = 262.13115358332266
leak_q1_pa = 0.2586218999373058
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 8.382411233870288

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -145.99872834029748
write0_held_mv = 799.9993431315345
write1_ns = 0.6107675093771832
write1_margin_mv = 422.7767876928027
write1_held_mv = 799.7421945632423
margin_mv = -145.99872834029748
read0_ns = 42.125000000000014
read_held0_mv = 799.999343066961
read_q0_mv = 57.494230645671244
read_held1_mv = 799.7421944192635
read_q1_mv = 799.9998983808256
halfselect_qb_mv = 77.52422560874612
halfselect_duty_max = 0.999729217030108
halfselect_held1_mv = 799.7421944746172
snm0_mv = 411.196488316428
snm1_mv = 257.01767668478954
leak_q1_pa = 0.07891755825217839
peer_leak_pa = 0.00659173236827737
leak_ratio_q1 = 11.972203032994507

[nominal.ff]
write0_ns = 0.14793583495240092
write0_margin_mv = 414.4460147084595
write0_held_mv = 799.9993158988652
write1_ns = 0.5609567965868081
write1_margin_mv = 410.0248625111399
write1_held_mv = 799.8606876146482
margin_mv = 410.0248625111399
read0_ns = 1.268307535373495
read_held0_mv = 799.9993159677925
read_q0_mv = 88.40772551390982
read_held1_mv = 799.8606874576495
read_q1_mv = 799.9998459741101
halfselect_qb_mv = 78.23105758384466
halfselect_duty_max = 0.9997833715751767
halfselect_held1_mv = 799.8606875295321
snm0_mv = 433.89418055593586
snm1_mv = 261.6096787828406
leak_q1_pa = 0.8498583781157976
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 2.6746557113024965

[nominal.sf]
write0_ns = 0.1179642530227305
write0_margin_mv = 419.30358058727296
write0_held_mv = 799.9908276432337
write1_ns = 0.4534397857045178
write1_margin_mv = 422.15745310946994
write1_held_mv = 799.9677889670658
margin_mv = 419.30358058727296
read0_ns = 8.98359156430412
read_held0_mv = 799.9908278855892
read_q0_mv = 33.81753162743439
read_held1_mv = 799.967785022351
read_q1_mv = 799.9964312161029
halfselect_qb_mv = 77.75760407419526
halfselect_duty_max = 0.998319037258625
halfselect_held1_mv = 799.9677871363934
snm0_mv = 319.11738513936047
snm1_mv = 190.81833450479687
leak_q1_pa = 1.4278717097582216
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 2.6478426276020945

[nominal.fs]
write0_ns = 0.44631276471110404
write0_margin_mv = 411.7096110035268
write0_held_mv = 799.9999525312819
write1_ns = 0.7304413142308164
write1_margin_mv = 396.9968337132387
write1_held_mv = 798.5497405162413
margin_mv = 396.9968337132387
read0_ns = 3.0257997339985394
read_held0_mv = 799.9999525329891
read_q0_mv = 57.60414377915704
read_held1_mv = 798.5497405108363
read_q1_mv = 799.9999943090857
halfselect_qb_mv = 80.26957870250718
halfselect_duty_max = 0.9984282907098532
halfselect_held1_mv = 798.5497405132168
snm0_mv = 408.16209071786454
snm1_mv = 205.21329732557734
leak_q1_pa = 0.05231795899285352
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.2242198390424326

[fault_snm1_mv]
tt = 234.25393280932892
ss = 239.49317560345958
ff = 219.3822826724595
sf = 188.75562391722556
fs = 127.72545700947211
