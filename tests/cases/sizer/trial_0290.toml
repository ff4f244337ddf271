# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 290
batch = 18
seed = 1
tier = 2
area_um2 = 6.292
width_nm = 5720
height_nm = 1100
deck = 0
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 185
l2 = 335
l3 = 200
l4 = 255
l5 = 200
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 441.86205723107685
misses = 0
mean = 457.7336375373019
sigma = 8.62500854757797

[screen.rows."hold_snm1@ss"]
worst = 221.68964925846382
misses = 0
mean = 233.41634610009316
sigma = 6.987585547622017

[screen.rows."read_held0@ss"]
worst = 799.9996771127248
misses = 0
mean = 799.999786577084
sigma = 5.095456231989338e-05

[screen.rows."read_held1@ss"]
worst = 799.4195794563038
misses = 0
mean = 799.6317407978066
sigma = 0.08430325153963626

[screen.rows."write_t0@ss"]
worst = 0.3990717126399588
misses = 0
mean = 0.37119607822444195
sigma = 0.01658453177978672

[screen.rows."write_t1@ss"]
worst = 0.721754320938274
misses = 0
mean = 0.6784767620319858
sigma = 0.016503076077855165

[screen.rows."halfselect_held1@ss"]
worst = 799.4195795408881
misses = 0
mean = 799.6317408962869
sigma = 0.08430325191419331

[screen.rows."halfselect_duty@ss"]
worst = 0.9990605916827917
misses = 0
mean = 0.9995147734492397
sigma = 0.0003027607321744547
edge = 0.9986064912527163

[screen.rows."write_read_16x2@ss"]
worst = 419.99838228347267
misses = 0
mean = 420.31465618853986
sigma = 0.183397417205815
read0_ns_mean = 2.9823239492236233
read0_ns_sigma = 1.6994870116535157
edge = 8.08078498418417

[violations]
hold_snm0 = -3.2460961774343406
hold_snm1 = -0.5061517206769381
read_held0 = -7.999972344769795
read_held1 = -7.970113860943274
write_t0 = -0.9915193268807002
write_t1 = -0.9855850933795892
halfselect_held1 = -7.970113861136116
halfselect_duty = -0.566977259650826
write_read_16x2 = -2.963351929283647

[nominal]

[nominal.tt]
write0_ns = 0.258235442177007
write0_margin_mv = 420.6867729812747
write0_held_mv = 799.9998026863063
write1_ns = 0.6080267330355866
write1_margin_mv = 425.75220636127443
write1_held_mv = 799.8290113444401
margin_mv = 420.6867729812747
read0_ns = 1.5423293794623163
read_held0_mv = 799.9998026971895
read_q0_mv = 69.03484929958937
read_held1_mv = 799.8290112254444
read_q1_mv = 799.9997787855943
halfselect_qb_mv = 81.61793478260876
halfselect_duty_max = 0.9990549478679895
halfselect_held1_mv = 799.829011346121
snm0_mv = 469.9323858659359
snm1_mv = 222.42488358294463
leak_q1_pa = 0.3947480363419853
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 12.793160879556426

[nominal.ss]
write0_ns = 0.3697485019978828
write0_margin_mv = 420.3164869683307
write0_held_mv = 799.9997999892053
write1_ns = 0.6770911676482285
write1_margin_mv = 425.19390099586343
write1_held_mv = 799.6371738414416
margin_mv = 420.3164869683307
read0_ns = 2.2709064896289703
read_held0_mv = 799.999799999883
read_q0_mv = 62.51876575369769
read_held1_mv = 799.6371739190249
read_q1_mv = 799.9998355659856
halfselect_qb_mv = 81.1000106507616
halfselect_duty_max = 0.9996594004333019
halfselect_held1_mv = 799.6371740119275
snm0_mv = 459.05206083940243
snm1_mv = 233.3217451412879
leak_q1_pa = 0.09335349333838838
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 14.161976348295202

[nominal.ff]
write0_ns = 0.18417543527656832
write0_margin_mv = 419.2936106557524
write0_held_mv = 799.9997885710768
write1_ns = 0.5554795418346714
write1_margin_mv = 410.2331775336066
write1_held_mv = 799.7923707456787
margin_mv = 410.2331775336066
read0_ns = 1.1720162185954734
read_held0_mv = 799.9997885821421
read_q0_mv = 73.3618789268575
read_held1_mv = 799.7923704827281
read_q1_mv = 799.9996618371449
halfselect_qb_mv = 83.13088095104587
halfselect_duty_max = 0.9981910679489374
halfselect_held1_mv = 799.7923706534411
snm0_mv = 473.66704754833455
snm1_mv = 199.68352783405453
leak_q1_pa = 1.6829155256858908
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 5.296463873033551

[nominal.sf]
write0_ns = 0.15774090489824566
write0_margin_mv = 419.1131979893925
write0_held_mv = 799.9972344484539
write1_ns = 0.5374349495667587
write1_margin_mv = 424.900146551949
write1_held_mv = 799.9571223653514
margin_mv = 419.1131979893925
read0_ns = 1.044072735809138
read_held0_mv = 799.9972344769794
read_q0_mv = 25.875122115990244
read_held1_mv = 799.9571173943241
read_q1_mv = 799.9936380854887
halfselect_qb_mv = 81.54169371264864
halfselect_duty_max = 0.9975179359316826
halfselect_held1_mv = 799.9571212629131
snm0_mv = 384.60961774343406
snm1_mv = 183.078885371644
leak_q1_pa = 2.5275801417146138
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.687140829079527

[nominal.fs]
write0_ns = 0.424033655964994
write0_margin_mv = 417.97967283094897
write0_held_mv = 799.9999853700818
write1_ns = 0.7207453310205381
write1_margin_mv = 396.33519292836473
write1_held_mv = 797.011386121332
margin_mv = 396.33519292836473
read0_ns = 2.56854789074616
read_held0_mv = 799.9999853707702
read_q0_mv = 73.94043878545115
read_held1_mv = 797.0113860943273
read_q1_mv = 799.9999903270729
halfselect_qb_mv = 103.00296540362447
halfselect_duty_max = 0.9685977259650826
halfselect_held1_mv = 797.0113861136116
snm0_mv = 412.16002641424507
snm1_mv = 110.61517206769382
leak_q1_pa = 0.07356745421183142
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.31529028229014106

[fault_snm1_mv]
tt = 156.66280545429439
ss = 189.1955266850437
ff = 114.73040093202268
sf = 177.0521124858728
fs = 20.113453908462088
