# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 191
batch = 11
seed = 1
tier = 2
area_um2 = 6.231600000000001
width_nm = 5770
height_nm = 1080
deck = 3
place = 1
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 260
l4 = 190
l5 = 200
w3 = 810
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 438.4370903396503
misses = 0
mean = 458.2770463169613
sigma = 9.237816654189928

[screen.rows."hold_snm1@ss"]
worst = 209.0221852338432
misses = 0
mean = 232.31375804782965
sigma = 8.94062128444687

[screen.rows."read_held0@ss"]
worst = 799.999638225989
misses = 0
mean = 799.9997943436898
sigma = 6.315134850930398e-05

[screen.rows."read_held1@ss"]
worst = 799.1664167927584
misses = 0
mean = 799.47302734733
sigma = 0.14364484217915002

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.740149070007901
sigma = 19.864453500386773

[screen.rows."write_t1@ss"]
worst = 0.829859957961105
misses = 0
mean = 0.7602780485254789
sigma = 0.03362990224038295

[screen.rows."halfselect_held1@ss"]
worst = 799.1664168448387
misses = 0
mean = 799.4730273810766
sigma = 0.14364484153802734

[screen.rows."halfselect_duty@ss"]
worst = 0.9973439574241638
misses = 0
mean = 0.9988042723077039
sigma = 0.0005394058566174027
edge = 0.9971860547378516

[screen.rows."write_read_16x2@ss"]
worst = 80.87978600324625
misses = 1
mean = 400.7334831923099
sigma = 69.72830844182388

[violations]
hold_snm0 = -3.0910942030367092
hold_snm1 = -0.5165841266926614
read_held0 = -7.9999545874409375
read_held1 = -7.967075344460442
write_t0 = -0.9809338604800142
write_t1 = -0.9828661895481239
halfselect_held1 = -7.9670753445115885
halfselect_duty = -0.5837600836008783
write_read_16x2 = -2.969984311262492

[nominal]

[nominal.tt]
write0_ns = 0.4798965717375001
write0_margin_mv = 419.52884248185313
write0_held_mv = 799.9997205009761
write1_ns = 0.6404324058226365
write1_margin_mv = 426.73801894621954
write1_held_mv = 799.8257146370544
margin_mv = 419.52884248185313
read0_ns = 3.5416257365433665
read_held0_mv = 799.999720509158
read_q0_mv = 50.461545734273976
read_held1_mv = 799.8257145459252
read_q1_mv = 799.9999774861915
halfselect_qb_mv = 91.81806282722519
halfselect_duty_max = 0.9993162387982011
halfselect_held1_mv = 799.8257145645641
snm0_mv = 463.97703012809586
snm1_mv = 227.79431820124836
leak_q1_pa = 0.0269431704791726
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8732776882214853

[nominal.ss]
write0_ns = 0.6616287617587702
write0_margin_mv = 417.7993697489113
write0_held_mv = 799.9997822387605
write1_ns = 0.7485137661398937
write1_margin_mv = 426.0572671085533
write1_held_mv = 799.5486286058285
margin_mv = 417.7993697489113
read0_ns = 6.087037924648783
read_held0_mv = 799.999782246618
read_q0_mv = 49.62214709216112
read_held1_mv = 799.5486283831933
read_q1_mv = 799.9999638413659
halfselect_qb_mv = 89.48102253032935
halfselect_duty_max = 0.9992779782041907
halfselect_held1_mv = 799.5486284082551
snm0_mv = 457.29380034343626
snm1_mv = 234.44992709285407
leak_q1_pa = 0.017857393276355715
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 2.70914832877587

[nominal.ff]
write0_ns = 0.35744434163904515
write0_margin_mv = 419.63458983175457
write0_held_mv = 799.999619871809
write1_ns = 0.5927514674647085
write1_margin_mv = 411.02669929821354
write1_held_mv = 799.808814890814
margin_mv = 411.02669929821354
read0_ns = 2.5025551251541884
read_held0_mv = 799.9996198815505
read_q0_mv = 51.122425036760234
read_held1_mv = 799.8088148741217
read_q1_mv = 799.9999843808265
halfselect_qb_mv = 95.77865713195501
halfselect_duty_max = 0.9986571511253715
halfselect_held1_mv = 799.8088148880272
snm0_mv = 466.0870611034812
snm1_mv = 211.10728118297374
leak_q1_pa = 0.0437158710420286
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.13758238492566738

[nominal.sf]
write0_ns = 0.2731280773317284
write0_margin_mv = 419.6445863023261
write0_held_mv = 799.9954586250909
write1_ns = 0.5680104956274761
write1_margin_mv = 426.07228685839914
write1_held_mv = 799.9670374410123
margin_mv = 419.6445863023261
read0_ns = 2.321961508776937
read_held0_mv = 799.9954587440938
read_q0_mv = 41.528806869649024
read_held1_mv = 799.9670371841777
read_q1_mv = 799.9994511296903
halfselect_qb_mv = 91.95387758343783
halfselect_duty_max = 0.9981541726738214
halfselect_held1_mv = 799.9670377416
snm0_mv = 369.1094203036709
snm1_mv = 204.10525521799133
leak_q1_pa = 0.14899022501402034
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2762886388393432

[nominal.fs]
write0_ns = 0.9533069759992916
write0_margin_mv = 412.7756520034577
write0_held_mv = 799.9999828623922
write1_ns = 0.8566905225938086
write1_margin_mv = 396.9984311262492
write1_held_mv = 796.7075253027753
margin_mv = 396.9984311262492
read0_ns = 8.251714614882033
read_held0_mv = 799.9999828627289
read_q0_mv = 47.950800460449365
read_held1_mv = 796.7075344460442
read_q1_mv = 799.9999983796508
halfselect_qb_mv = 113.26318076477413
halfselect_duty_max = 0.9702760083600879
halfselect_held1_mv = 796.7075344511588
snm0_mv = 423.0571519223708
snm1_mv = 111.65841266926614
leak_q1_pa = 0.013078689135313295
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.056051528562238634

[fault_snm1_mv]
tt = 122.65955630104116
ss = 157.98492779391242
ff = 80.79934657937304
sf = 191.06340515340727
fs = 2.7953062583553655e-07
