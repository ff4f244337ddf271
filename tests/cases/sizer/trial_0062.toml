# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 62
batch = 3
seed = 1
tier = 2
area_um2 = 6.774399999999999
width_nm = 5840
height_nm = 1160
deck = 3
place = 2

[point]
left_type = "nfet_01v8"
w_left = 665
l1 = 305
l2 = 260
l3 = 340
l4 = 150
l5 = 195
w3 = 900
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.1357383544697
misses = 0
mean = 469.53094059655484
sigma = 11.563864364770303

[screen.rows."hold_snm1@ss"]
worst = 186.65076106648766
misses = 0
mean = 206.3027563425404
sigma = 7.206188147299508

[screen.rows."read_held0@ss"]
worst = 799.9995700791092
misses = 0
mean = 799.9997718966944
sigma = 7.609256327812471e-05

[screen.rows."read_held1@ss"]
worst = 798.836666565516
misses = 0
mean = 799.3013782561841
sigma = 0.2146726522745441

[screen.rows."write_t0@ss"]
worst = 0.9077194396755282
misses = 0
mean = 0.7031608650488933
sigma = 0.09743905752028348

[screen.rows."write_t1@ss"]
worst = 0.9267539912427196
misses = 0
mean = 0.8576377301294537
sigma = 0.044111330973085124

[screen.rows."halfselect_held1@ss"]
worst = 798.836666983492
misses = 0
mean = 799.3013785248705
sigma = 0.21467263693915103

[screen.rows."halfselect_duty@ss"]
worst = 0.9916401272639632
misses = 0
mean = 0.9954183283650005
sigma = 0.0012763997501527124
edge = 0.9915891291145424

[screen.rows."write_read_16x2@ss"]
worst = 404.5244665501894
misses = 0
mean = 417.0322309850589
sigma = 2.683905191167684
read0_ns_mean = 7.910669839113933
read0_ns_sigma = 4.474051715394866
edge = 21.332824985298533

[violations]
hold_snm0 = -2.925717753167589
hold_snm1 = -0.4654199662045049
read_held0 = -7.999901250050478
read_held1 = -7.963403274053831
write_t0 = -0.9804974155629133
write_t1 = -0.981510890052067
halfselect_held1 = -7.963403275649279
halfselect_duty = -0.5369849195182319
write_read_16x2 = -2.9696733025476414

[nominal]

[nominal.tt]
write0_ns = 0.48236828957703537
write0_margin_mv = 419.428780166226
write0_held_mv = 799.9994935627891
write1_ns = 0.6525698172133474
write1_margin_mv = 427.58146216240823
write1_held_mv = 799.839594978931
margin_mv = 419.428780166226
read0_ns = 3.7787721518877504
read_held0_mv = 799.9994935812392
read_q0_mv = 56.351939519594694
read_held1_mv = 799.8395944710716
read_q1_mv = 799.9998310496479
halfselect_qb_mv = 109.57722613602226
halfselect_duty_max = 0.9974309569224715
halfselect_held1_mv = 799.8395946838809
snm0_mv = 471.4878384363955
snm1_mv = 207.8625537956267
leak_q1_pa = 0.08298700268638548
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.6896100975458914

[nominal.ss]
write0_ns = 0.6779778578637767
write0_margin_mv = 417.59735202314806
write0_held_mv = 799.9997565343966
write1_ns = 0.8444856362453663
write1_margin_mv = 426.98944871612497
write1_held_mv = 799.4162477514516
margin_mv = 417.59735202314806
read0_ns = 5.940175943848985
read_held0_mv = 799.9997565436912
read_q0_mv = 52.147664774985124
read_held1_mv = 799.4162369281489
read_q1_mv = 799.9997912171848
halfselect_qb_mv = 103.28823307561765
halfselect_duty_max = 0.9960079835727811
halfselect_held1_mv = 799.416237172511
snm0_mv = 466.9292544670241
snm1_mv = 207.95325038475096
leak_q1_pa = 0.044673466315092725
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.775190739279137

[nominal.ff]
write0_ns = 0.3424257093391425
write0_margin_mv = 419.5788980346092
write0_held_mv = 799.9984540704039
write1_ns = 0.5729267555263817
write1_margin_mv = 411.38598027742887
write1_held_mv = 799.8501265750436
margin_mv = 411.38598027742887
read0_ns = 2.75343113181232
read_held0_mv = 799.9984541264687
read_q0_mv = 60.49708477952227
read_held1_mv = 799.8501263745342
read_q1_mv = 799.9998511629055
halfselect_qb_mv = 121.50326562480645
halfselect_duty_max = 0.9973336020484567
halfselect_held1_mv = 799.8501265916179
snm0_mv = 469.71555341436846
snm1_mv = 205.75908200851458
leak_q1_pa = 0.15893709959247104
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.5002059259587841

[nominal.sf]
write0_ns = 0.2687367176705848
write0_margin_mv = 419.71091732848544
write0_held_mv = 799.9901244756417
write1_ns = 0.5628508715952876
write1_margin_mv = 426.77992781932085
write1_held_mv = 799.9733202192436
margin_mv = 419.71091732848544
read0_ns = 2.326737497309608
read_held0_mv = 799.9901250050477
read_q0_mv = 59.84327476751195
read_held1_mv = 799.9733186314157
read_q1_mv = 799.9972630604597
halfselect_qb_mv = 109.89523833665694
halfselect_duty_max = 0.9906687401235104
halfselect_held1_mv = 799.9733226908859
snm0_mv = 352.5717753167589
snm1_mv = 176.79465811016738
leak_q1_pa = 0.3391503657773631
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.6289230915227848

[nominal.fs]
write0_ns = 0.9751292218543366
write0_margin_mv = 412.66793567555027
write0_held_mv = 799.9999745789704
write1_ns = 0.9244554973966501
write1_margin_mv = 396.96733025476414
write1_held_mv = 796.3403241612002
margin_mv = 396.96733025476414
read0_ns = 7.630737720709789
read_held0_mv = 799.9999745793825
read_q0_mv = 44.033068410011815
read_held1_mv = 796.340327405383
read_q1_mv = 799.9999866968104
halfselect_qb_mv = 132.02826956025137
halfselect_duty_max = 0.9655984919518232
halfselect_held1_mv = 796.3403275649279
snm0_mv = 480.8489494289056
snm1_mv = 106.54199662045049
leak_q1_pa = 0.02939011881086806
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.12595766035351189

[fault_snm1_mv]
tt = 122.20927387220334
ss = 130.42645302254746
ff = 111.97649991411991
sf = 169.52104125984656
fs = 3.0593086697745194e-07
