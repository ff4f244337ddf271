# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 309
batch = 19
seed = 1
tier = 2
area_um2 = 5.7673
width_nm = 5390
height_nm = 1070
deck = 1
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 275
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
worst = 429.6708446952662
misses = 0
mean = 447.18150540935216
sigma = 9.267671826329558

[screen.rows."hold_snm1@ss"]
worst = 221.73009630653442
misses = 0
mean = 248.2869338210998
sigma = 9.674092107994387

[screen.rows."read_held0@ss"]
worst = 799.9997086137626
misses = 0
mean = 799.9998257557617
sigma = 4.9909313760747526e-05

[screen.rows."read_held1@ss"]
worst = 799.3622650389992
misses = 0
mean = 799.5823100753238
sigma = 0.10337349170325032

[screen.rows."write_t0@ss"]
worst = 0.752489240657809
misses = 0
mean = 0.6101992059096436
sigma = 0.06534311085537171

[screen.rows."write_t1@ss"]
worst = 0.7541342491261958
misses = 0
mean = 0.719663047436829
sigma = 0.02203315961042432

[screen.rows."halfselect_held1@ss"]
worst = 799.3622650605608
misses = 0
mean = 799.5823100885415
sigma = 0.1033734920436759

[screen.rows."halfselect_duty@ss"]
worst = 0.9994209604337811
misses = 0
mean = 0.9999645815696567
sigma = 0.0001283036736194459
edge = 0.9995796705487984

[screen.rows."write_read_16x2@ss"]
worst = 416.71192126247183
misses = 0
mean = 417.5934217219671
sigma = 0.4020074067524127
read0_ns_mean = 5.759886525368109
read0_ns_sigma = 2.2122399066269627
edge = 12.396606245248996

[violations]
hold_snm0 = -3.0782269341958637
hold_snm1 = -0.4464878518299287
read_held0 = -7.999974725095369
read_held1 = -7.965792581723231
write_t0 = -0.9832372085091151
write_t1 = -0.9847230774847548
halfselect_held1 = -7.965792581745602
halfselect_duty = -0.5163065501898523
write_read_16x2 = -2.9728107906570513

[nominal]

[nominal.tt]
write0_ns = 0.42355373742054425
write0_margin_mv = 419.2170263609455
write0_held_mv = 799.9998202473869
write1_ns = 0.6276917646586355
write1_margin_mv = 424.5308375477086
write1_held_mv = 799.8247171596109
margin_mv = 419.2170263609455
read0_ns = 3.4023169643204056
read_held0_mv = 799.9998202528014
read_q0_mv = 51.26738526995534
read_held1_mv = 799.8247171700145
read_q1_mv = 799.9999879893105
halfselect_qb_mv = 81.66207075962545
halfselect_duty_max = 0.9994772607460618
halfselect_held1_mv = 799.8247171766395
snm0_mv = 444.3905724953653
snm1_mv = 232.03714522010557
leak_q1_pa = 0.02700665404658803
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.8752430366422495

[nominal.ss]
write0_ns = 0.5965624592801468
write0_margin_mv = 417.5981069676721
write0_held_mv = 799.999816436574
write1_ns = 0.7115090071884111
write1_margin_mv = 423.70846996993896
write1_held_mv = 799.6360261878464
margin_mv = 417.5981069676721
read0_ns = 4.836529540371302
read_held0_mv = 799.9998164429978
read_q0_mv = 50.10733593499073
read_held1_mv = 799.6360262040981
read_q1_mv = 799.9999794714726
halfselect_qb_mv = 81.13020555969757
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.636026216094
snm0_mv = 447.40180225425183
snm1_mv = 250.83550875932127
leak_q1_pa = 0.01784383934359564
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.7062463016007414

[nominal.ff]
write0_ns = 0.3187454834475538
write0_margin_mv = 419.2007763389838
write0_held_mv = 799.9998097932368
write1_ns = 0.5853296250761417
write1_margin_mv = 410.44833480010647
write1_held_mv = 799.7760772296454
margin_mv = 410.44833480010647
read0_ns = 2.4134143255230924
read_held0_mv = 799.9998097981838
read_q0_mv = 52.08030842324124
read_held1_mv = 799.7760772215385
read_q1_mv = 799.999992049809
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9983588615432382
halfselect_held1_mv = 799.7760772260534
snm0_mv = 433.92686977002035
snm1_mv = 200.87318028128234
leak_q1_pa = 0.044256948091534846
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.13928521255892293

[nominal.sf]
write0_ns = 0.24727179119505216
write0_margin_mv = 419.4464197702102
write0_held_mv = 799.9974724588003
write1_ns = 0.5643195506139449
write1_margin_mv = 423.67553775685565
write1_held_mv = 799.9630294942875
margin_mv = 419.4464197702102
read0_ns = 1.674928801565386
read_held0_mv = 799.9974725095369
read_q0_mv = 37.09626763044552
read_held1_mv = 799.9630291848036
read_q1_mv = 799.9996253056506
halfselect_qb_mv = 81.53928583482404
halfselect_duty_max = 0.9994234796613455
halfselect_held1_mv = 799.9630294394838
snm0_mv = 389.30851650671013
snm1_mv = 224.53839528434094
leak_q1_pa = 0.1490201611897645
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27634276371341343

[nominal.fs]
write0_ns = 0.8381395745442468
write0_margin_mv = 412.36396665727847
write0_held_mv = 799.9999868355898
write1_ns = 0.7638461257622566
write1_margin_mv = 397.2810790657051
write1_held_mv = 796.5792581971901
margin_mv = 397.2810790657051
read0_ns = 7.857940371734202
read_held0_mv = 799.9999868358833
read_q0_mv = 49.79880926425568
read_held1_mv = 796.5792581723231
read_q1_mv = 799.9999992085495
halfselect_qb_mv = 112.61206030150763
halfselect_duty_max = 0.9635306550189853
halfselect_held1_mv = 796.5792581745602
snm0_mv = 367.82269341958636
snm1_mv = 104.64878518299287
leak_q1_pa = 0.01438480415979259
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.061649393917725115

[fault_snm1_mv]
tt = 154.39023094151477
ss = 192.55104945073077
ff = 109.83511116829186
sf = 213.55887594400266
fs = 15.186442458016044
