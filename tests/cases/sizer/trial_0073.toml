# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 73
batch = 4
seed = 1
tier = 2
area_um2 = 7.1036
width_nm = 6020
height_nm = 1180
deck = 2
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 310
l3 = 275
l4 = 160
l5 = 195
w3 = 950
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 444.69274789924395
misses = 0
mean = 465.79245793081276
sigma = 10.333730011673262

[screen.rows."hold_snm1@ss"]
worst = 197.70598702895205
misses = 0
mean = 217.92362197868013
sigma = 7.115694193527319

[screen.rows."read_held0@ss"]
worst = 799.9995957817983
misses = 0
mean = 799.9997767493834
sigma = 7.04651100340191e-05

[screen.rows."read_held1@ss"]
worst = 799.0022096281203
misses = 0
mean = 799.3820698067332
sigma = 0.17710286848330775

[screen.rows."write_t0@ss"]
worst = 0.8851971981992719
misses = 0
mean = 0.7195194974713578
sigma = 0.08143642820259774

[screen.rows."write_t1@ss"]
worst = 0.9069818643243082
misses = 0
mean = 0.8404864576960952
sigma = 0.04350722577190636

[screen.rows."halfselect_held1@ss"]
worst = 799.0022097981039
misses = 0
mean = 799.3820699238878
sigma = 0.17710286486910629

[screen.rows."halfselect_duty@ss"]
worst = 0.9961538454517722
misses = 0
mean = 0.9980980584708353
sigma = 0.0006108510992119633
edge = 0.9962655051731995

[screen.rows."write_read_16x2@ss"]
worst = 314.7206290341742
misses = 0
mean = 415.0046523065999
sigma = 21.363908034151763
read0_ns_mean = 8.624062092173423
read0_ns_sigma = 5.6980335636984005
edge = 25.718162783268625

[violations]
hold_snm0 = -2.99983401190979
hold_snm1 = -0.4882163126220041
read_held0 = -7.999928885288456
read_held1 = -7.964995964654751
write_t0 = -0.9812059199509031
write_t1 = -0.9817082434165321
halfselect_held1 = -7.964995965103063
halfselect_duty = -0.5667410855591293
write_read_16x2 = -2.9755447686605185

[nominal]

[nominal.tt]
write0_ns = 0.5017674167488178
write0_margin_mv = 421.3795161083588
write0_held_mv = 799.999600223607
write1_ns = 0.657785924666797
write1_margin_mv = 427.3640834380168
write1_held_mv = 799.8344908541906
margin_mv = 421.3795161083588
read0_ns = 3.792491715261619
read_held0_mv = 799.9996002375041
read_q0_mv = 54.53992797995255
read_held1_mv = 799.8344906524142
read_q1_mv = 799.9999225976474
halfselect_qb_mv = 103.38963663027545
halfselect_duty_max = 0.9986660527065396
halfselect_held1_mv = 799.8344907340942
snm0_mv = 470.72557889209395
snm1_mv = 218.02639002064964
leak_q1_pa = 0.07373662579606072
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 2.3898388237381787

[nominal.ss]
write0_ns = 0.7026422623069397
write0_margin_mv = 419.4147838824083
write0_held_mv = 799.9997624941656
write1_ns = 0.8285173696369412
write1_margin_mv = 426.66329885667295
write1_held_mv = 799.4759045178528
margin_mv = 419.4147838824083
read0_ns = 6.164437435556792
read_held0_mv = 799.9997625033109
read_q0_mv = 49.99089932094062
read_held1_mv = 799.4759037092781
read_q1_mv = 799.9998933647549
halfselect_qb_mv = 98.58598974587613
halfselect_duty_max = 0.9981684973463416
halfselect_held1_mv = 799.4759038181936
snm0_mv = 463.8026074463067
snm1_mv = 219.61382881560164
leak_q1_pa = 0.0410561815216521
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.226592287997233

[nominal.ff]
write0_ns = 0.36215112906159774
write0_margin_mv = 421.7168286549772
write0_held_mv = 799.9991200054642
write1_ns = 0.5870538375867937
write1_margin_mv = 411.79754222492994
write1_held_mv = 799.8370145538927
margin_mv = 411.79754222492994
read0_ns = 2.7655174471801445
read_held0_mv = 799.9991200359694
read_q0_mv = 59.10974199637642
read_held1_mv = 799.8370145195414
read_q1_mv = 799.9999384575942
halfselect_qb_mv = 112.01064921841757
halfselect_duty_max = 0.9984245346859097
halfselect_held1_mv = 799.8370145906252
snm0_mv = 472.03917618993285
snm1_mv = 211.6371862819329
leak_q1_pa = 0.1365435859297553
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.42972933515284667

[nominal.sf]
write0_ns = 0.308460695130087
write0_margin_mv = 421.92864599549375
write0_held_mv = 799.9928881886965
write1_ns = 0.5740190094832229
write1_margin_mv = 426.5958189202628
write1_held_mv = 799.9716105808188
margin_mv = 421.92864599549375
read0_ns = 2.5681615756081726
read_held0_mv = 799.9928885288456
read_q0_mv = 56.314729847131545
read_held1_mv = 799.9716102054947
read_q1_mv = 799.9987841493925
halfselect_qb_mv = 103.68592609791702
halfselect_duty_max = 0.9958892418071628
halfselect_held1_mv = 799.97161174467
snm0_mv = 359.983401190979
snm1_mv = 194.11479905159624
leak_q1_pa = 0.28269795349748383
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5242372965551113

[nominal.fs]
write0_ns = 0.9397040024548478
write0_margin_mv = 414.8175544758387
write0_held_mv = 799.9999778886706
write1_ns = 0.9145878291733993
write1_margin_mv = 397.55447686605186
write1_held_mv = 796.4995961020393
margin_mv = 397.55447686605186
read0_ns = 7.205895596091068
read_held0_mv = 799.9999778890228
read_q0_mv = 45.275092817817665
read_held1_mv = 796.4995964654751
read_q1_mv = 799.9999936215261
halfselect_qb_mv = 124.92879045996601
halfselect_duty_max = 0.968574108555913
halfselect_held1_mv = 796.4995965103063
snm0_mv = 458.54104971021667
snm1_mv = 108.82163126220041
leak_q1_pa = 0.028082157437339952
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.12035255862246699

[fault_snm1_mv]
tt = 122.7812962423115
ss = 129.9088965963491
ff = 111.74920065584637
sf = 183.51586994449514
fs = 3.7344311559914967e-07
