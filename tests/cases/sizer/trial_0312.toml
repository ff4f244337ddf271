# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 312
batch = 19
seed = 1
tier = 2
area_um2 = 5.7577
width_nm = 5590
height_nm = 1030
deck = 1
place = 2

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 220
l2 = 250
l3 = 200
l4 = 190
l5 = 195
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 433.0485064068106
misses = 0
mean = 451.1358162787484
sigma = 8.355518464641115

[screen.rows."hold_snm1@ss"]
worst = 215.75194994169308
misses = 0
mean = 241.23674289447086
sigma = 9.000076119886222

[screen.rows."read_held0@ss"]
worst = 799.9996429507673
misses = 0
mean = 799.9997940700464
sigma = 6.198669870618769e-05

[screen.rows."read_held1@ss"]
worst = 799.2388960785651
misses = 0
mean = 799.5147762628342
sigma = 0.1287051219803475

[screen.rows."write_t0@ss"]
worst = 0.8803402463826124
misses = 0
mean = 0.686077006348288
sigma = 0.09109864461081599

[screen.rows."write_t1@ss"]
worst = 0.8095443728367542
misses = 0
mean = 0.7506431684304905
sigma = 0.02759832210047004

[screen.rows."halfselect_held1@ss"]
worst = 799.2388961163209
misses = 0
mean = 799.5147762876603
sigma = 0.12870512108743326

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = 416.42945511868993
misses = 0
mean = 417.195430896606
sigma = 0.35439485139265364
read0_ns_mean = 6.800441284591487
read0_ns_sigma = 3.6790246352217246
edge = 17.83751519025666

[violations]
hold_snm0 = -3.1302840843377284
hold_snm1 = -0.46698117343657886
read_held0 = -7.999956080713036
read_held1 = -7.963735253697049
write_t0 = -0.9809151651100732
write_t1 = -0.9832241503609354
halfselect_held1 = -7.96373525374923
halfselect_duty = -0.549843280524015
write_read_16x2 = -2.9718206170595804

[nominal]

[nominal.tt]
write0_ns = 0.46726304406246477
write0_margin_mv = 418.96502448625307
write0_held_mv = 799.9997254276508
write1_ns = 0.636845971734914
write1_margin_mv = 425.2980606271666
write1_held_mv = 799.8317379647347
margin_mv = 418.96502448625307
read0_ns = 3.5479673758044896
read_held0_mv = 799.9997254350043
read_q0_mv = 48.4182412258331
read_held1_mv = 799.8317379991868
read_q1_mv = 799.9999829170494
halfselect_qb_mv = 91.75013708287646
halfselect_duty_max = 0.9996848730370402
halfselect_held1_mv = 799.8317380118597
snm0_mv = 448.1525991018525
snm1_mv = 233.6062851352022
leak_q1_pa = 0.03367943944565521
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 1.0914974806569266

[nominal.ss]
write0_ns = 0.6653895806628558
write0_margin_mv = 417.212443052866
write0_held_mv = 799.9997821799229
write1_ns = 0.7406935054628008
write1_margin_mv = 424.4972377703623
write1_held_mv = 799.5822592267887
margin_mv = 417.212443052866
read0_ns = 5.216692568129915
read_held0_mv = 799.9997821858168
read_q0_mv = 44.69886441038343
read_held1_mv = 799.5822591941657
read_q1_mv = 799.9999673059997
halfselect_qb_mv = 89.12046893949609
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5822592173421
snm0_mv = 450.7947200917132
snm1_mv = 243.57060408927927
leak_q1_pa = 0.02112589617131455
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.2040121680506455

[nominal.ff]
write0_ns = 0.3376426076774006
write0_margin_mv = 419.1183240637871
write0_held_mv = 799.9996329302628
write1_ns = 0.5883638348899467
write1_margin_mv = 410.60964237482875
write1_held_mv = 799.7991293033157
margin_mv = 410.60964237482875
read0_ns = 2.4786340709589894
read_held0_mv = 799.9996329399828
read_q0_mv = 52.50498443679602
read_held1_mv = 799.7991293144569
read_q1_mv = 799.9999892511698
halfselect_qb_mv = 95.76823238566139
halfselect_duty_max = 0.9988813530653715
halfselect_held1_mv = 799.7991293224422
snm0_mv = 438.335704483846
snm1_mv = 210.4092950973286
leak_q1_pa = 0.05851482492991167
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.18415752056273918

[nominal.sf]
write0_ns = 0.26056328075944357
write0_margin_mv = 419.4068703685758
write0_held_mv = 799.9956079617442
write1_ns = 0.5639853544736724
write1_margin_mv = 424.5981845271685
write1_held_mv = 799.9687659068753
margin_mv = 419.4068703685758
read0_ns = 1.9520984013325773
read_held0_mv = 799.9956080713036
read_q0_mv = 41.493623795765686
read_held1_mv = 799.9687656811693
read_q1_mv = 799.9996288162699
halfselect_qb_mv = 91.91562382129842
halfselect_duty_max = 0.9991857782006264
halfselect_held1_mv = 799.9687659938028
snm0_mv = 373.0284084337728
snm1_mv = 225.74796876312772
leak_q1_pa = 0.15050200669053382
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27909069579058665

[nominal.fs]
write0_ns = 0.9542417444963469
write0_margin_mv = 412.2076632086421
write0_held_mv = 799.9999828081898
write1_ns = 0.8387924819532344
write1_margin_mv = 397.18206170595806
write1_held_mv = 796.3735255086415
margin_mv = 397.18206170595806
read0_ns = 7.683848000281813
read_held0_mv = 799.9999828084324
read_q0_mv = 41.79790068282235
read_held1_mv = 796.3735253697049
read_q1_mv = 799.9999987473944
halfselect_qb_mv = 119.09173627684974
halfselect_duty_max = 0.9668843280524015
halfselect_held1_mv = 796.373525374923
snm0_mv = 385.7209660699173
snm1_mv = 106.69811734365788
leak_q1_pa = 0.016856091175632137
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07224066405465887

[fault_snm1_mv]
tt = 109.45293495741608
ss = 147.04925604515608
ff = 65.90139326109582
sf = 202.81745213203746
fs = 3.1378070123388734e-07
