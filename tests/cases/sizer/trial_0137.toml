# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 137
batch = 8
seed = 1
tier = 2
area_um2 = 6.376950000000001
width_nm = 5745
height_nm = 1110
deck = 2
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 155
l2 = 260
l3 = 285
l4 = 190
l5 = 195
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 442.08518811661384
misses = 0
mean = 461.9383062697347
sigma = 9.53802898224236

[screen.rows."hold_snm1@ss"]
worst = 202.07903104860154
misses = 0
mean = 226.5847902664783
sigma = 9.828875788216925

[screen.rows."read_held0@ss"]
worst = 799.9996649385805
misses = 0
mean = 799.9998094820255
sigma = 5.845361732582397e-05

[screen.rows."read_held1@ss"]
worst = 799.166383754047
misses = 0
mean = 799.4748734709958
sigma = 0.14332910507588667

[screen.rows."write_t0@ss"]
worst = 0.8648585447805566
misses = 0
mean = 0.6776942760027643
sigma = 0.08655934481394732

[screen.rows."write_t1@ss"]
worst = 0.8209646961230561
misses = 0
mean = 0.7545007373387685
sigma = 0.03125485404822567

[screen.rows."halfselect_held1@ss"]
worst = 799.1663838259269
misses = 0
mean = 799.4748734651349
sigma = 0.14332911521120478

[screen.rows."halfselect_duty@ss"]
worst = 0.9974034400656819
misses = 0
mean = 0.9991739308073496
sigma = 0.0006859732323649078
edge = 0.9971160111102549

[screen.rows."write_read_16x2@ss"]
worst = 196.48815275621925
misses = 0
mean = 408.42110846041317
sigma = 45.14427822995405
read0_ns_mean = 9.173306944903558
read0_ns_sigma = 6.540777994787769
edge = 28.795640929266867

[violations]
hold_snm0 = -3.167698562502445
hold_snm1 = -0.40508899698635487
read_held0 = -7.999957990245097
read_held1 = -7.961138256316769
write_t0 = -0.9811113387756754
write_t1 = -0.9830491489647053
halfselect_held1 = -7.961138256583288
halfselect_duty = -0.45899145020544485
write_read_16x2 = -2.972593491052452

[nominal]

[nominal.tt]
write0_ns = 0.4768056001894063
write0_margin_mv = 419.3968851845074
write0_held_mv = 799.9997416474084
write1_ns = 0.6364220918696049
write1_margin_mv = 426.3640559282085
write1_held_mv = 799.8216265076696
margin_mv = 419.3968851845074
read0_ns = 3.8493172205882473
read_held0_mv = 799.9997416568408
read_q0_mv = 56.14383442004718
read_held1_mv = 799.8216263046186
read_q1_mv = 799.9999368746553
halfselect_qb_mv = 91.85345038292333
halfselect_duty_max = 0.9987804871052504
halfselect_held1_mv = 799.8216263545896
snm0_mv = 471.7415162494495
snm1_mv = 216.40047572388306
leak_q1_pa = 0.05249316606392718
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 1.7013043600483513

[nominal.ss]
write0_ns = 0.6569803517075634
write0_margin_mv = 417.6964325250461
write0_held_mv = 799.9997982955323
write1_ns = 0.7432567782012853
write1_margin_mv = 425.63156114580636
write1_held_mv = 799.5503225454515
margin_mv = 417.6964325250461
read0_ns = 6.283839098478651
read_held0_mv = 799.9997983040289
read_q0_mv = 56.79737301912324
read_held1_mv = 799.5503223911949
read_q1_mv = 799.9999545866166
halfselect_qb_mv = 89.44099727433068
halfselect_duty_max = 0.9996380740776658
halfselect_held1_mv = 799.5503224291174
snm0_mv = 461.2235780920155
snm1_mv = 228.96945133969336
leak_q1_pa = 0.01735027052585103
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.631347013943699

[nominal.ff]
write0_ns = 0.3551327103030051
write0_margin_mv = 419.4698929616636
write0_held_mv = 799.9996487060807
write1_ns = 0.5910621981108761
write1_margin_mv = 411.1366649935648
write1_held_mv = 799.7931218924059
margin_mv = 411.1366649935648
read0_ns = 2.6684980467284873
read_held0_mv = 799.9996487166699
read_q0_mv = 55.87552795507056
read_held1_mv = 799.7931217863166
read_q1_mv = 799.9998586201922
halfselect_qb_mv = 95.90391576407212
halfselect_duty_max = 0.9977339897304773
halfselect_held1_mv = 799.7931218970342
snm0_mv = 479.7877125108145
snm1_mv = 195.41454929429324
leak_q1_pa = 0.25899117919725434
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.815095271859707

[nominal.sf]
write0_ns = 0.2699347273201873
write0_margin_mv = 419.36006210081706
write0_held_mv = 799.9957989209281
write1_ns = 0.5657624682401945
write1_margin_mv = 425.6099280821225
write1_held_mv = 799.9660571417774
margin_mv = 419.36006210081706
read0_ns = 2.0411875864377294
read_held0_mv = 799.9957990245097
read_q0_mv = 41.24330285086586
read_held1_mv = 799.9660564001147
read_q1_mv = 799.9982794810288
halfselect_qb_mv = 91.95137577436954
halfselect_duty_max = 0.9969325149431825
halfselect_held1_mv = 799.9660580795634
snm0_mv = 376.7698562502445
snm1_mv = 189.23199861113062
leak_q1_pa = 0.34286007193073953
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.6358023996352052

[nominal.fs]
write0_ns = 0.9444330612162304
write0_margin_mv = 411.83586371900583
write0_held_mv = 799.9999839915154
write1_ns = 0.8475425517647324
write1_margin_mv = 397.2593491052452
write1_held_mv = 796.1138249072632
margin_mv = 397.2593491052452
read0_ns = 10.988339455791333
read_held0_mv = 799.9999839920771
read_q0_mv = 61.45490990453841
read_held1_mv = 796.1138256316768
read_q1_mv = 799.9999964701374
halfselect_qb_mv = 124.69659904534615
halfselect_duty_max = 0.9577991450205445
halfselect_held1_mv = 796.1138256583288
snm0_mv = 429.9798380990949
snm1_mv = 100.50889969863549
leak_q1_pa = 0.018150845410014327
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07778934260171366

[fault_snm1_mv]
tt = 113.29718982012788
ss = 151.64083173414917
ff = 68.66269756576918
sf = 177.24135394074023
fs = 3.8831016408118046e-07
