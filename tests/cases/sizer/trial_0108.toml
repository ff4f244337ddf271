# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 108
batch = 6
seed = 1
tier = 2
area_um2 = 6.5928
width_nm = 5360
height_nm = 1230
deck = 2
place = 3

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 280
l2 = 260
l3 = 285
l4 = 335
l5 = 200
w3 = 525
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 436.56416429341806
misses = 0
mean = 457.97367812903815
sigma = 9.68117563241856

[screen.rows."hold_snm1@ss"]
worst = 216.2667872041062
misses = 0
mean = 234.46928620612655
sigma = 7.70359401242789

[screen.rows."read_held0@ss"]
worst = 799.999576673894
misses = 0
mean = 799.9997363483808
sigma = 7.1964730922797e-05

[screen.rows."read_held1@ss"]
worst = 799.6158729849938
misses = 0
mean = 799.7395433974878
sigma = 0.058915862717915976

[screen.rows."write_t0@ss"]
worst = 0.7646052763613813
misses = 0
mean = 0.602469615536991
sigma = 0.07410185039220855

[screen.rows."write_t1@ss"]
worst = 0.7735087493299915
misses = 0
mean = 0.74013014280251
sigma = 0.019990959615994626

[screen.rows."halfselect_held1@ss"]
worst = 799.6158730865862
misses = 0
mean = 799.7395434662507
sigma = 0.05891586049685688

[screen.rows."halfselect_duty@ss"]
worst = 0.9977740673348308
misses = 0
mean = 0.9988448354027545
sigma = 0.0003754865635835695
edge = 0.9977183757120037

[screen.rows."write_read_16x2@ss"]
worst = 411.0733459330002
misses = 0
mean = 415.9144136448813
sigma = 1.0851772798117294
read0_ns_mean = 6.927268691629162
read0_ns_sigma = 3.9634138765348945
edge = 18.817510321233847

[violations]
hold_snm0 = -3.187267165306316
hold_snm1 = -0.6643085998600672
read_held0 = -7.999967010721224
read_held1 = -7.978761201718421
write_t0 = -0.9835348747574483
write_t1 = -0.9839704761836421
halfselect_held1 = -7.978761187704954
halfselect_duty = -0.668516593933105
write_read_16x2 = -2.9805469299402843

[nominal]

[nominal.tt]
write0_ns = 0.4173826272627146
write0_margin_mv = 417.74421788440895
write0_held_mv = 799.9997352990534
write1_ns = 0.6441087085324995
write1_margin_mv = 424.0204679783744
write1_held_mv = 799.8878115915437
margin_mv = 417.74421788440895
read0_ns = 3.7094805883609183
read_held0_mv = 799.9997353078385
read_q0_mv = 54.36101970621841
read_held1_mv = 799.8878114886406
read_q1_mv = 799.9999064940365
halfselect_qb_mv = 77.9408401577192
halfselect_duty_max = 0.9992032991722226
halfselect_held1_mv = 799.8878115383675
snm0_mv = 473.8608235556402
snm1_mv = 229.717714312768
leak_q1_pa = 0.0728137168615195
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 2.3599103246164552

[nominal.ss]
write0_ns = 0.5878111037809504
write0_margin_mv = 416.1459201080596
write0_held_mv = 799.9997236392458
write1_ns = 0.7354649213919373
write1_margin_mv = 423.12269309585236
write1_held_mv = 799.7698316743524
margin_mv = 416.1459201080596
read0_ns = 5.1915755513804385
read_held0_mv = 799.9997236494036
read_q0_mv = 50.20171368812652
read_held1_mv = 799.7698314894816
read_q1_mv = 799.9998870772132
halfselect_qb_mv = 77.74158811207128
halfselect_duty_max = 0.999310502782464
halfselect_held1_mv = 799.7698315505186
snm0_mv = 456.85704385285686
snm1_mv = 235.43002098008625
leak_q1_pa = 0.040982191598648576
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 6.215473156293678

[nominal.ff]
write0_ns = 0.3082178269439275
write0_margin_mv = 417.7500779195598
write0_held_mv = 799.9997245722186
write1_ns = 0.5950644723673548
write1_margin_mv = 411.00954658519504
write1_held_mv = 799.8336056073858
margin_mv = 411.00954658519504
read0_ns = 2.7104405361317845
read_held0_mv = 799.9997245815111
read_q0_mv = 58.349278416473304
read_held1_mv = 799.8336055235592
read_q1_mv = 799.9999168445651
halfselect_qb_mv = 78.71983564153028
halfselect_duty_max = 0.9986541559919715
halfselect_held1_mv = 799.8336055681405
snm0_mv = 482.17611109276567
snm1_mv = 211.98740364505505
leak_q1_pa = 0.13220370978506146
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.416068625711439

[nominal.sf]
write0_ns = 0.23676257555512592
write0_margin_mv = 418.164574647188
write0_held_mv = 799.9967009456565
write1_ns = 0.5783520984402202
write1_margin_mv = 422.8624066801373
write1_held_mv = 799.971796536988
margin_mv = 418.164574647188
read0_ns = 2.227899447182139
read_held0_mv = 799.9967010721224
read_q0_mv = 50.26370855191504
read_held1_mv = 799.9717952105249
read_q1_mv = 799.9983468202535
halfselect_qb_mv = 77.97237866489984
halfselect_duty_max = 0.9985484601929784
halfselect_held1_mv = 799.9717962557002
snm0_mv = 378.7267165306316
snm1_mv = 195.0812744198682
leak_q1_pa = 0.3097812804886413
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5744579425591919

[nominal.fs]
write0_ns = 0.8232562621275825
write0_margin_mv = 410.9812772312406
write0_held_mv = 799.9999788916724
write1_ns = 0.801476190817894
write1_margin_mv = 398.0546929940284
write1_held_mv = 797.8761189890032
margin_mv = 398.0546929940284
read0_ns = 7.610643983331386
read_held0_mv = 799.9999788919675
read_q0_mv = 43.47366694063546
read_held1_mv = 797.8761201718421
read_q1_mv = 799.9999935498494
halfselect_qb_mv = 89.45076330628531
halfselect_duty_max = 0.9787516593933105
halfselect_held1_mv = 797.8761187704954
snm0_mv = 439.74090836725355
snm1_mv = 126.43085998600672
leak_q1_pa = 0.025286630428444923
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.10837128041187294

[fault_snm1_mv]
tt = 176.98063320730574
ss = 201.48613301303251
ff = 141.51028380733433
sf = 190.5974373027994
fs = 46.26784104118446
