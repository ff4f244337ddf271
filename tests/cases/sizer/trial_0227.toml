# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 227
batch = 14
seed = 1
tier = 2
area_um2 = 6.555000000000001
width_nm = 5750
height_nm = 1140
deck = 0
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 290
l5 = 195
w3 = 790
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 440.94370604048527
misses = 0
mean = 461.2554785490492
sigma = 9.181193330532878

[screen.rows."hold_snm1@ss"]
worst = 212.1865669657997
misses = 0
mean = 232.72029172868957
sigma = 8.830277226621766

[screen.rows."read_held0@ss"]
worst = 799.9996373697621
misses = 0
mean = 799.9997772824179
sigma = 6.149417131905312e-05

[screen.rows."read_held1@ss"]
worst = 799.5459738578973
misses = 0
mean = 799.6960520839858
sigma = 0.07097480653143454

[screen.rows."write_t0@ss"]
worst = 0.8433821072614887
misses = 0
mean = 0.6595302741178432
sigma = 0.08391568718442687

[screen.rows."write_t1@ss"]
worst = 0.7690253433088401
misses = 0
mean = 0.7370019077534741
sigma = 0.02052457664445525

[screen.rows."halfselect_held1@ss"]
worst = 799.5459739084703
misses = 0
mean = 799.6960521179745
sigma = 0.07097480584050604

[screen.rows."halfselect_duty@ss"]
worst = 0.9976236764341593
misses = 0
mean = 0.9989517860036964
sigma = 0.0004363014986174738
edge = 0.997642881507844

[screen.rows."write_read_16x2@ss"]
worst = 403.5615980750735
misses = 0
mean = 416.8085189124485
sigma = 2.845277490119646
read0_ns_mean = 7.339107415516376
read0_ns_sigma = 4.319615615340312
edge = 20.297954261537313

[violations]
hold_snm0 = -3.257569910255884
hold_snm1 = -0.5362097628141964
read_held0 = -7.999970524788885
read_held1 = -7.973923700609661
write_t0 = -0.981783453499304
write_t1 = -0.9839374687402249
halfselect_held1 = -7.973923700643103
halfselect_duty = -0.5900051043778654
write_read_16x2 = -2.974852033692771

[nominal]

[nominal.tt]
write0_ns = 0.46325947368008435
write0_margin_mv = 419.0846041857042
write0_held_mv = 799.9997745875817
write1_ns = 0.6386271244097657
write1_margin_mv = 426.1667619690958
write1_held_mv = 799.8689058399202
margin_mv = 419.0846041857042
read0_ns = 3.6054021730493275
read_held0_mv = 799.999774593798
read_q0_mv = 50.45802472614483
read_held1_mv = 799.8689057472229
read_q1_mv = 799.9999695558269
halfselect_qb_mv = 79.61448238074045
halfselect_duty_max = 0.9991103196516633
halfselect_held1_mv = 799.868905766994
snm0_mv = 475.1520860435276
snm1_mv = 224.39154405195137
leak_q1_pa = 0.026982322626212252
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8744975121580975

[nominal.ss]
write0_ns = 0.6395017344424261
write0_margin_mv = 417.40228788565867
write0_held_mv = 799.9997659757732
write1_ns = 0.7315989044732873
write1_margin_mv = 425.39899995200335
write1_held_mv = 799.7326755435244
margin_mv = 417.40228788565867
read0_ns = 5.481206210132584
read_held0_mv = 799.9997659833268
read_q0_mv = 49.61359599332782
read_held1_mv = 799.7326753226268
read_q1_mv = 799.9999531567041
halfselect_qb_mv = 79.27560631033677
halfselect_duty_max = 0.9989735689014196
halfselect_held1_mv = 799.7326753545029
snm0_mv = 460.4511513616919
snm1_mv = 234.26569050263763
leak_q1_pa = 0.01781691114088879
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.702828947368421

[nominal.ff]
write0_ns = 0.34659361423593893
write0_margin_mv = 419.17124025724894
write0_held_mv = 799.9997654288624
write1_ns = 0.5929944662675126
write1_margin_mv = 411.2763921340307
write1_held_mv = 799.8116941445236
margin_mv = 411.2763921340307
read0_ns = 2.551833507729043
read_held0_mv = 799.999765434869
read_q0_mv = 51.11991425800896
read_held1_mv = 799.8116941143755
read_q1_mv = 799.9999781019962
halfselect_qb_mv = 80.66342677900784
halfselect_duty_max = 0.9982942147180438
halfselect_held1_mv = 799.811694128821
snm0_mv = 481.50654291801413
snm1_mv = 202.17737138010665
leak_q1_pa = 0.04418817742268821
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.13906873045239546

[nominal.sf]
write0_ns = 0.26137749654793474
write0_margin_mv = 419.21256459910217
write0_held_mv = 799.9970524056542
write1_ns = 0.5741871032387849
write1_margin_mv = 425.34406171331364
write1_held_mv = 799.9702113016726
margin_mv = 419.21256459910217
read0_ns = 2.0299980922211063
read_held0_mv = 799.9970524788885
read_q0_mv = 41.31543654444717
read_held1_mv = 799.9702107651458
read_q1_mv = 799.9992577858187
halfselect_qb_mv = 79.62403801617563
halfselect_duty_max = 0.9985720319673419
halfselect_held1_mv = 799.9702113492158
snm0_mv = 385.75699102558843
snm1_mv = 196.8318187958885
leak_q1_pa = 0.14899604987295145
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2762994405033138

[nominal.fs]
write0_ns = 0.9108273250348038
write0_margin_mv = 412.38665129663195
write0_held_mv = 799.9999828436125
write1_ns = 0.8031265629887514
write1_margin_mv = 397.4852033692771
write1_held_mv = 797.3923688274242
margin_mv = 397.4852033692771
read0_ns = 8.420365031470226
read_held0_mv = 799.9999828439484
read_q0_mv = 47.950261532448025
read_held1_mv = 797.3923700609661
read_q1_mv = 799.9999978503732
halfselect_qb_mv = 97.4137380191694
halfselect_duty_max = 0.9709005104377866
halfselect_held1_mv = 797.3923700643103
snm0_mv = 434.4506658323622
snm1_mv = 113.62097628141964
leak_q1_pa = 0.014180280213937912
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.060772633496273445

[fault_snm1_mv]
tt = 162.6626745556079
ss = 193.57158386058353
ff = 122.00889505851994
sf = 190.67490750128158
fs = 28.241388107441065
