# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 131
batch = 8
seed = 1
tier = 1
area_um2 = 6.212699999999999
width_nm = 5265
height_nm = 1180
deck = 0
place = 3
refused = "tier 2 misses halfselect_duty, halfselect_held1"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 345
l2 = 270
l3 = 340
l4 = 190
l5 = 180
w3 = 715
w5 = 740

[violations]
hold_snm0 = -3.309662263450422
hold_snm1 = -0.023002300708740007
read_held0 = -7.999957415216674
read_held1 = -7.914288951316758
write_t0 = -0.9835710395644707
write_t1 = -0.9823922976226729
halfselect_held1 = 7.999999864193772
halfselect_duty = 0.5085631115883593
write_read_16x2 = -2.9778358159196046

[nominal]

[nominal.tt]
write0_ns = 0.42339057094250876
write0_margin_mv = 418.3062147994009
write0_held_mv = 799.9997713313944
write1_ns = 0.6510678678303492
write1_margin_mv = 423.7888916536143
write1_held_mv = 799.8055553428268
margin_mv = 418.3062147994009
read0_ns = 3.7931664443157587
read_held0_mv = 799.9997713394638
read_q0_mv = 58.12226580934682
read_held1_mv = 799.8055542567005
read_q1_mv = 799.9998261261138
halfselect_qb_mv = 92.0032989228008
halfselect_duty_max = 0.9976147497072816
halfselect_held1_mv = 799.8055544041026
snm0_mv = 506.06928787599
snm1_mv = 194.23775963073757
leak_q1_pa = 0.08560058044337904
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.7744721823957716

[nominal.ss]
write0_ns = 0.5987569021856416
write0_margin_mv = 416.64156480070267
write0_held_mv = 799.9998105804113
write1_ns = 0.7605368025111829
write1_margin_mv = 422.9090713305383
write1_held_mv = 799.5499097250611
margin_mv = 416.64156480070267
read0_ns = 5.581542109470732
read_held0_mv = 799.9998105872459
read_q0_mv = 53.27106695454029
read_held1_mv = 799.5499079524959
read_q1_mv = 799.9997957304557
halfselect_qb_mv = 89.30748422001811
halfselect_duty_max = 0.9981670053675771
halfselect_held1_mv = 799.5499081244318
snm0_mv = 491.5100674228424
snm1_mv = 206.48585170475806
leak_q1_pa = 0.04426493893650019
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.713233359642199

[nominal.ff]
write0_ns = 0.3106811492446777
write0_margin_mv = 418.32250401225264
write0_held_mv = 799.9996957455667
write1_ns = 0.5970745235923118
write1_margin_mv = 410.6687837048816
write1_held_mv = 799.7165145655812
margin_mv = 410.6687837048816
read0_ns = 2.7792159506055043
read_held0_mv = 799.9996957556201
read_q0_mv = 62.77783747386936
read_held1_mv = 799.7165141303395
read_q1_mv = 799.9998393135826
halfselect_qb_mv = 96.70311103706291
halfselect_duty_max = 0.9953973013907671
halfselect_held1_mv = 799.7165142719539
snm0_mv = 513.6555142780966
snm1_mv = 172.51658236932823
leak_q1_pa = 0.17284849766763255
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.5439850137169531

[nominal.sf]
write0_ns = 0.24498008672552984
write0_margin_mv = 418.93629789099145
write0_held_mv = 799.9957413437082
write1_ns = 0.5735775803085659
write1_margin_mv = 422.66586382664786
write1_held_mv = 799.966494173708
margin_mv = 418.93629789099145
read0_ns = 2.558281140338906
read_held0_mv = 799.9957415216674
read_q0_mv = 56.64731438057608
read_held1_mv = 799.9664925156437
read_q1_mv = 799.9973806356766
halfselect_qb_mv = 91.9652820773461
halfselect_duty_max = 0.9956942014396191
halfselect_held1_mv = 799.9664951209626
snm0_mv = 390.9662263450422
snm1_mv = 179.23448035317963
leak_q1_pa = 0.3199430737704789
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5933019568010734

[nominal.fs]
write0_ns = 0.821448021776467
write0_margin_mv = 411.2654857521102
write0_held_mv = 799.9999864193444
write1_ns = 0.8803851188663572
write1_margin_mv = 397.78358159196046
write1_held_mv = 791.4288947403186
margin_mv = 397.78358159196046
read0_ns = 7.446344883186839
read_held0_mv = 799.9999864195158
read_q0_mv = 45.19006998664918
read_held1_mv = 791.4288951316757
read_q1_mv = 799.9999823386914
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.8610436888411641
halfselect_held1_mv = -799.9999864193773
snm0_mv = 479.52784632298864
snm1_mv = 62.300230070874
leak_q1_pa = 0.04470989550808824
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1916138505287809

[fault_snm1_mv]
tt = 104.63240682003148
ss = 148.48735688620783
ff = 55.20611788900276
sf = 170.9485355770446
fs = 3.2840595547728084e-07
