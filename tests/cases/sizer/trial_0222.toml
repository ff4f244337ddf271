# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 222
batch = 13
seed = 1
tier = 2
area_um2 = 5.7673
width_nm = 5390
height_nm = 1070
deck = 3
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 200
l4 = 255
l5 = 195
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 429.6715904893548
misses = 0
mean = 447.18213067774406
sigma = 9.267601605513516

[screen.rows."hold_snm1@ss"]
worst = 221.73009631286212
misses = 0
mean = 248.28693580302354
sigma = 9.674091779809217

[screen.rows."read_held0@ss"]
worst = 799.9997086758995
misses = 0
mean = 799.9998258108691
sigma = 4.990857943246439e-05

[screen.rows."read_held1@ss"]
worst = 799.3622650388272
misses = 0
mean = 799.5823100752585
sigma = 0.1033734917465804

[screen.rows."write_t0@ss"]
worst = 0.7728856560613337
misses = 0
mean = 0.6161151920108746
sigma = 0.07164528536124903

[screen.rows."write_t1@ss"]
worst = 0.7551244324301507
misses = 0
mean = 0.7205989364619866
sigma = 0.022227801819921747

[screen.rows."halfselect_held1@ss"]
worst = 799.3622650607049
misses = 0
mean = 799.582310088495
sigma = 0.10337349208254733

[screen.rows."halfselect_duty@ss"]
worst = 0.9994209604337811
misses = 0
mean = 0.9999645815696567
sigma = 0.0001283036736194459
edge = 0.9995796705487984

[screen.rows."write_read_16x2@ss"]
worst = 416.1876489428066
misses = 0
mean = 417.0487742621018
sigma = 0.39633699302595865
read0_ns_mean = 5.814727058428619
read0_ns_sigma = 2.2144287623553955
edge = 12.458013345494805

[violations]
hold_snm0 = -3.0782269672650027
hold_snm1 = -0.4464878528677433
read_held0 = -7.999974726779275
read_held1 = -7.9657925822506925
write_t0 = -0.9826495349801732
write_t1 = -0.9846485748999431
halfselect_held1 = -7.965792582272588
halfselect_duty = -0.5092722428441043
write_read_16x2 = -2.9728163479565684

[nominal]

[nominal.tt]
write0_ns = 0.42697014260886945
write0_margin_mv = 418.6485571670774
write0_held_mv = 799.9998203342955
write1_ns = 0.6285611336960386
write1_margin_mv = 424.53083678055305
write1_held_mv = 799.8247171657457
margin_mv = 418.6485571670774
read0_ns = 3.4457109144886715
read_held0_mv = 799.9998203394487
read_q0_mv = 50.38399337389043
read_held1_mv = 799.8247171762171
read_q1_mv = 799.9999879884537
halfselect_qb_mv = 81.66504422811936
halfselect_duty_max = 0.9995980700477958
halfselect_held1_mv = 799.8247171828016
snm0_mv = 444.3908145114927
snm1_mv = 232.0371585541951
leak_q1_pa = 0.027006399878585895
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8753270692989632

[nominal.ss]
write0_ns = 0.6003211839045886
write0_margin_mv = 417.0542555623711
write0_held_mv = 799.9998164900292
write1_ns = 0.7125327973658244
write1_margin_mv = 423.70844098236114
write1_held_mv = 799.6360261871869
margin_mv = 417.0542555623711
read0_ns = 4.885079761257529
read_held0_mv = 799.9998164963552
read_q0_mv = 49.40439321669155
read_held1_mv = 799.6360262038256
read_q1_mv = 799.9999794698383
halfselect_qb_mv = 81.12279027721983
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6360262157608
snm0_mv = 447.40244463169176
snm1_mv = 250.83551060389004
leak_q1_pa = 0.017844883556938917
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.7071168933699568

[nominal.ff]
write0_ns = 0.322954377525571
write0_margin_mv = 418.62643352817963
write0_held_mv = 799.9998099265537
write1_ns = 0.5860856310442273
write1_margin_mv = 410.4489284058618
write1_held_mv = 799.7760772296949
margin_mv = 410.4489284058618
read0_ns = 2.447803565687508
read_held0_mv = 799.9998099313162
read_q0_mv = 51.069073417908506
read_held1_mv = 799.7760772214981
read_q1_mv = 799.9999920499561
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9983193268999457
halfselect_held1_mv = 799.7760772260505
snm0_mv = 433.926931715556
snm1_mv = 200.87318026158258
leak_q1_pa = 0.0442564821595548
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.1392830332892025

[nominal.sf]
write0_ns = 0.2457483454541194
write0_margin_mv = 418.8657142567989
write0_held_mv = 799.9974726268737
write1_ns = 0.5644369691134727
write1_margin_mv = 423.6736897575137
write1_held_mv = 799.9630294950614
margin_mv = 418.8657142567989
read0_ns = 1.6763726180314364
read_held0_mv = 799.9974726779275
read_q0_mv = 37.18517496683302
read_held1_mv = 799.9630291852657
read_q1_mv = 799.99962530609
halfselect_qb_mv = 81.53897192028991
halfselect_duty_max = 0.9994234796613455
halfselect_held1_mv = 799.9630294395523
snm0_mv = 389.3100060859425
snm1_mv = 224.54666709352907
leak_q1_pa = 0.14901968548031164
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2763418815585165

[nominal.fs]
write0_ns = 0.8675232509913435
write0_margin_mv = 411.7544147379881
write0_held_mv = 799.9999868853105
write1_ns = 0.7675712550028493
write1_margin_mv = 397.2816347956568
write1_held_mv = 796.5792582499429
margin_mv = 397.2816347956568
read0_ns = 8.062542851624002
read_held0_mv = 799.9999868855189
read_q0_mv = 47.939168179605026
read_held1_mv = 796.5792582250692
read_q1_mv = 799.9999992085206
halfselect_qb_mv = 112.38149628783562
halfselect_duty_max = 0.9628272242844105
halfselect_held1_mv = 796.5792582272588
snm0_mv = 367.8226967265003
snm1_mv = 104.64878528677433
leak_q1_pa = 0.014377823012738877
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.061619245546968966

[fault_snm1_mv]
tt = 154.39023076419224
ss = 192.55105020553455
ff = 109.83511114605473
sf = 213.55712619840367
fs = 15.186442495995324
