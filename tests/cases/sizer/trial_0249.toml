# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 249
batch = 15
seed = 1
tier = 2
area_um2 = 6.0348
width_nm = 5640
height_nm = 1070
deck = 2
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 200
l2 = 260
l3 = 205
l4 = 255
l5 = 195
w3 = 695
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 435.9854470959628
misses = 0
mean = 453.64494207326874
sigma = 8.435103814472281

[screen.rows."hold_snm1@ss"]
worst = 218.38738296974952
misses = 0
mean = 243.2735554562408
sigma = 8.993603642108448

[screen.rows."read_held0@ss"]
worst = 799.9997086737604
misses = 0
mean = 799.9998258218253
sigma = 4.9911623124977266e-05

[screen.rows."read_held1@ss"]
worst = 799.362259770767
misses = 0
mean = 799.5823060594605
sigma = 0.10337333698247132

[screen.rows."write_t0@ss"]
worst = 0.8266571088128973
misses = 0
mean = 0.6500341513232827
sigma = 0.08044213600644143

[screen.rows."write_t1@ss"]
worst = 0.7737552498461042
misses = 0
mean = 0.7372851038281372
sigma = 0.021138536519446464

[screen.rows."halfselect_held1@ss"]
worst = 799.362259795428
misses = 0
mean = 799.5823060756954
sigma = 0.10337333640583442

[screen.rows."halfselect_duty@ss"]
worst = 0.999113998375833
misses = 0
mean = 0.9999157455361759
sigma = 0.00020251259224958029
edge = 0.9993082077594272

[screen.rows."write_read_16x2@ss"]
worst = 416.7602829641844
misses = 0
mean = 417.57586742074324
sigma = 0.38185611297747846
read0_ns_mean = 6.512172179085396
read0_ns_sigma = 3.225438753330838
edge = 16.18848843907791

[violations]
hold_snm0 = -3.2940599287278114
hold_snm1 = -0.4367117940514552
read_held0 = -7.999974726225048
read_held1 = -7.965792579993974
write_t0 = -0.9818091673347851
write_t1 = -0.9838366537583922
halfselect_held1 = -7.965792580030245
halfselect_duty = -0.5013208528459068
write_read_16x2 = -2.970444951355364

[nominal]

[nominal.tt]
write0_ns = 0.45592014184462215
write0_margin_mv = 419.2786441328734
write0_held_mv = 799.9998203321494
write1_ns = 0.6380291591163854
write1_margin_mv = 426.0575312155107
write1_held_mv = 799.824714784178
margin_mv = 419.2786441328734
read0_ns = 3.4885889452422703
read_held0_mv = 799.9998203373717
read_q0_mv = 50.165672913936476
read_held1_mv = 799.8247147906243
read_q1_mv = 799.9999856094598
halfselect_qb_mv = 81.66504422811936
halfselect_duty_max = 0.9995974227786064
halfselect_held1_mv = 799.8247147990733
snm0_mv = 453.64421049491295
snm1_mv = 229.87279112325092
leak_q1_pa = 0.03295996288399383
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.068292991481825

[nominal.ss]
write0_ns = 0.6297343356717935
write0_margin_mv = 417.5735270776413
write0_held_mv = 799.9998164957318
write1_ns = 0.7308355433288085
write1_margin_mv = 425.3315939061274
write1_held_mv = 799.6360222154859
margin_mv = 417.5735270776413
read0_ns = 5.145599033548109
read_held0_mv = 799.9998165018169
read_q0_mv = 48.59710472937079
read_held1_mv = 799.6360221887147
read_q1_mv = 799.9999754554433
halfselect_qb_mv = 81.12279027721983
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6360222023908
snm0_mv = 453.481145134069
snm1_mv = 245.56293955558394
leak_q1_pa = 0.020869157096869984
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 3.165022362536175

[nominal.ff]
write0_ns = 0.34342089640247586
write0_margin_mv = 419.36401539163506
write0_held_mv = 799.9998099217808
write1_ns = 0.592759522489942
write1_margin_mv = 410.8117367239863
write1_held_mv = 799.776075364325
margin_mv = 410.8117367239863
read0_ns = 2.492305104738705
read_held0_mv = 799.9998099266929
read_q0_mv = 51.44964421709069
read_held1_mv = 799.7760753555232
read_q1_mv = 799.9999901865535
halfselect_qb_mv = 83.29719378152532
halfselect_duty_max = 0.9983117301017046
halfselect_held1_mv = 799.7760753614723
snm0_mv = 444.8558434420829
snm1_mv = 200.09166013242384
leak_q1_pa = 0.05661465220241357
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.1781763959217656

[nominal.sf]
write0_ns = 0.25895904651939006
write0_margin_mv = 419.48969293842794
write0_held_mv = 799.997472558366
write1_ns = 0.5720249666135402
write1_margin_mv = 425.3422758896394
write1_held_mv = 799.9630774410534
margin_mv = 419.48969293842794
read0_ns = 1.923528309449992
read_held0_mv = 799.9974726225048
read_q0_mv = 41.67267094286048
read_held1_mv = 799.9630771945968
read_q1_mv = 799.999673315623
halfselect_qb_mv = 81.54743722924593
halfselect_duty_max = 0.9994235001504421
halfselect_held1_mv = 799.9630774149649
snm0_mv = 389.40599287278116
snm1_mv = 224.98470771247568
leak_q1_pa = 0.17052765449721008
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.3162262270896125

[nominal.fs]
write0_ns = 0.909541633260746
write0_margin_mv = 412.5577630095474
write0_held_mv = 799.9999871255226
write1_ns = 0.8081673120803856
write1_margin_mv = 397.0444951355364
write1_held_mv = 796.5792580191062
margin_mv = 397.0444951355364
read0_ns = 7.813011308030866
read_held0_mv = 799.9999871256747
read_q0_mv = 45.62834715059483
read_held1_mv = 796.5792579993974
read_q1_mv = 799.9999989959216
halfselect_qb_mv = 112.61206030150763
halfselect_duty_max = 0.9620320852845907
halfselect_held1_mv = 796.5792580030245
snm0_mv = 389.81749074344356
snm1_mv = 103.67117940514552
leak_q1_pa = 0.01580959183465851
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.0677556499112857

[fault_snm1_mv]
tt = 153.69834133758212
ss = 190.76870427465283
ff = 109.40493722846537
sf = 213.89590365009897
fs = 14.053062655094875
