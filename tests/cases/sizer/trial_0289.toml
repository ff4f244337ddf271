# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 289
batch = 18
seed = 1
tier = 2
area_um2 = 5.8764
width_nm = 4980
height_nm = 1180
deck = 0
place = 1

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 335
l2 = 280
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 451.182713321718
misses = 0
mean = 468.76193712717196
sigma = 8.540132336505645

[screen.rows."hold_snm1@ss"]
worst = 202.452221254895
misses = 0
mean = 230.54243003794045
sigma = 9.882670212943175

[screen.rows."read_held0@ss"]
worst = 799.999809586215
misses = 0
mean = 799.9998950078524
sigma = 3.327346573153612e-05

[screen.rows."read_held1@ss"]
worst = 798.8571785303925
misses = 0
mean = 799.2975402919147
sigma = 0.20313141228696702

[screen.rows."write_t0@ss"]
worst = 0.7987246489832778
misses = 0
mean = 0.6110171626851543
sigma = 0.08420253167729641

[screen.rows."write_t1@ss"]
worst = 0.8457716681525227
misses = 0
mean = 0.7752362884784176
sigma = 0.03482370194347197

[screen.rows."halfselect_held1@ss"]
worst = 798.8571786073317
misses = 0
mean = 799.2975403398851
sigma = 0.20313140886390513

[screen.rows."halfselect_duty@ss"]
worst = 0.993670885451138
misses = 0
mean = 0.9967970062280074
sigma = 0.0011861017619098717
edge = 0.9932387009422777

[screen.rows."write_read_16x2@ss"]
worst = 415.4294422960329
misses = 0
mean = 416.23279683976523
sigma = 0.39340957881454947
read0_ns_mean = 5.901083717169839
read0_ns_sigma = 1.0830886627301086
edge = 9.150349705360165

[violations]
hold_snm0 = -3.4002610207621795
hold_snm1 = -0.2643541038307957
read_held0 = -7.999981952660614
read_held1 = -7.94921526915285
write_t0 = -0.9840948722851024
write_t1 = -0.9831595264747702
halfselect_held1 = -7.949215277255283
halfselect_duty = -0.16546770645678
write_read_16x2 = -2.9678105798678005

[nominal]

[nominal.tt]
write0_ns = 0.40486773681717914
write0_margin_mv = 417.88377828347166
write0_held_mv = 799.9998805950919
write1_ns = 0.6502757364120129
write1_margin_mv = 424.58405650984565
write1_held_mv = 799.7413659776307
margin_mv = 417.88377828347166
read0_ns = 3.735154653024466
read_held0_mv = 799.9998806010528
read_q0_mv = 66.13374196301386
read_held1_mv = 799.7413658558279
read_q1_mv = 799.999935578773
halfselect_qb_mv = 82.04520759272928
halfselect_duty_max = 0.9979911604896188
halfselect_held1_mv = 799.7413658915535
snm0_mv = 469.80579873603574
snm1_mv = 215.897988971626
leak_q1_pa = 0.10732064274117485
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 3.4780926613547307

[nominal.ss]
write0_ns = 0.5923463056312617
write0_margin_mv = 416.25088806565816
write0_held_mv = 799.9998887488202
write1_ns = 0.756240635702099
write1_margin_mv = 423.9165026839724
write1_held_mv = 799.4053109728852
margin_mv = 416.25088806565816
read0_ns = 5.49195445756439
read_held0_mv = 799.9998887538068
read_q0_mv = 57.2024817157848
read_held1_mv = 799.4053109319568
read_q1_mv = 799.9999243759343
halfselect_qb_mv = 82.62477558348301
halfselect_duty_max = 0.9983480172231793
halfselect_held1_mv = 799.405310974233
snm0_mv = 468.5886707389317
snm1_mv = 233.38585496858917
leak_q1_pa = 0.05106358053346556
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 7.746482685472592

[nominal.ff]
write0_ns = 0.2763186459384066
write0_margin_mv = 417.60626149849566
write0_held_mv = 799.9998613648949
write1_ns = 0.5946400048265303
write1_margin_mv = 410.1717233162109
write1_held_mv = 799.7264240723744
margin_mv = 410.1717233162109
read0_ns = 2.5704703260279445
read_held0_mv = 799.9998613724355
read_q0_mv = 75.42495552794126
read_held1_mv = 799.7264240270391
read_q1_mv = 799.9999371109286
halfselect_qb_mv = 83.38405272680285
halfselect_duty_max = 0.9970742221921682
halfselect_held1_mv = 799.7264240603469
snm0_mv = 464.68726339476024
snm1_mv = 187.73317525268834
leak_q1_pa = 0.24778128652681425
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.7798161063183359

[nominal.sf]
write0_ns = 0.23124834591338228
write0_margin_mv = 418.1435315795354
write0_held_mv = 799.9981951581268
write1_ns = 0.5778973630193036
write1_margin_mv = 423.4416567416096
write1_held_mv = 799.9482766846861
margin_mv = 418.1435315795354
read0_ns = 1.8408797920198339
read_held0_mv = 799.9981952660614
read_q0_mv = 64.4506356629126
read_held1_mv = 799.9482759610646
read_q1_mv = 799.9985688095669
halfselect_qb_mv = 81.36357535272825
halfselect_duty_max = 0.9987484961748123
halfselect_held1_mv = 799.9482768285624
snm0_mv = 401.7376230018309
snm1_mv = 208.93463665566344
leak_q1_pa = 0.4886857072447018
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.906218043579197

[nominal.fs]
write0_ns = 0.7952563857448816
write0_margin_mv = 410.040347297843
write0_held_mv = 799.999991570482
write1_ns = 0.8420236762614906
write1_margin_mv = 396.78105798678007
write1_held_mv = 794.9215271596249
margin_mv = 396.78105798678007
read0_ns = 7.742324633115047
read_held0_mv = 799.9999915706713
read_q0_mv = 51.352112838350784
read_held1_mv = 794.921526915285
read_q1_mv = 799.9999957683334
halfselect_qb_mv = 199.30500000000023
halfselect_duty_max = 0.928446770645678
halfselect_held1_mv = 794.9215277255283
snm0_mv = 400.02610207621797
snm1_mv = 86.43541038307957
leak_q1_pa = 0.03475018914756473
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.14892994549496627

[fault_snm1_mv]
tt = 177.99278427576397
ss = 203.54761183447675
ff = 146.43211872407517
sf = 206.0044202188794
fs = 34.38858821646681
