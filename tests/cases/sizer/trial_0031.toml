# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 31
batch = 1
seed = 1
tier = 1
area_um2 = 6.5926
width_nm = 5540
height_nm = 1190
deck = 3
place = 2
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 235
l2 = 345
l3 = 285
l4 = 190
l5 = 235
w3 = 685
w5 = 1045

[violations]
hold_snm0 = -2.728986011702962
hold_snm1 = -0.972381357962538
read_held0 = -7.99991922648778
read_held1 = -7.978375284591821
write_t0 = 0.96
write_t1 = -0.9827759516879214
halfselect_held1 = -7.978375284630134
halfselect_duty = -0.7992242900133129
write_read_16x2 = 2.0438342926966038

[nominal]

[nominal.tt]
write0_ns = 0.4829953388596646
write0_margin_mv = 421.2188891420285
write0_held_mv = 799.9995440642847
write1_ns = 0.6456544736988121
write1_margin_mv = 425.39493063272647
write1_held_mv = 799.8273958271528
margin_mv = 421.2188891420285
read0_ns = 3.765504325567747
read_held0_mv = 799.9995440823373
read_q0_mv = 51.58736880670834
read_held1_mv = 799.8273957680393
read_q1_mv = 799.9999312095471
halfselect_qb_mv = 91.78427125332425
halfselect_duty_max = 0.9993794979527593
halfselect_held1_mv = 799.8273958216441
snm0_mv = 444.7268960764769
snm1_mv = 240.00558528505354
leak_q1_pa = 0.05493685064520412
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 1.7804291417793747

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -104.38342926966038
write0_held_mv = 799.9996451442773
write1_ns = 0.688927486712771
write1_margin_mv = 424.5976727131128
write1_held_mv = 799.5116719495772
margin_mv = -104.38342926966038
read0_ns = 42.125000000000014
read_held0_mv = 799.9996451570046
read_q0_mv = 48.1358181400054
read_held1_mv = 799.5116713490959
read_q1_mv = 799.9999036719313
halfselect_qb_mv = 89.53108465608473
halfselect_duty_max = 0.9988026339560747
halfselect_held1_mv = 799.5116714227933
snm0_mv = 438.3248846909328
snm1_mv = 235.2398460595706
leak_q1_pa = 0.03270741858099293
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 4.9604165012107755

[nominal.ff]
write0_ns = 0.35689645291580163
write0_margin_mv = 421.35245559914557
write0_held_mv = 799.9993575241862
write1_ns = 0.5946850536921318
write1_margin_mv = 411.14634699426244
write1_held_mv = 799.8404577567885
margin_mv = 411.14634699426244
read0_ns = 2.6214482674090647
read_held0_mv = 799.9993575462369
read_q0_mv = 54.78185389537339
read_held1_mv = 799.8404577339603
read_q1_mv = 799.9999448888345
halfselect_qb_mv = 95.60165564370672
halfselect_duty_max = 0.9993904167786241
halfselect_held1_mv = 799.8404577791097
snm0_mv = 451.435795371985
snm1_mv = 239.4126553152457
leak_q1_pa = 0.09864399295768068
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 0.31045201930401806

[nominal.sf]
write0_ns = 0.30074149481134604
write0_margin_mv = 423.4278962928138
write0_held_mv = 799.9919222932658
write1_ns = 0.5317230285113084
write1_margin_mv = 424.3993791585456
write1_held_mv = 799.9647017494503
margin_mv = 423.4278962928138
read0_ns = 15.83278347086744
read_held0_mv = 799.991922648778
read_q0_mv = 45.754505423318086
read_held1_mv = 799.9647011909923
read_q1_mv = 799.9986231930596
halfselect_qb_mv = 91.98124913446898
halfselect_duty_max = 0.9972897032275796
halfselect_held1_mv = 799.9647025115042
snm0_mv = 332.8986011702962
snm1_mv = 193.92645402740703
leak_q1_pa = 0.2660328818806118
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.4933309777051954

[nominal.fs]
write0_ns = 0.8730632637806828
write0_margin_mv = 414.29277784481894
write0_held_mv = 799.9999734159384
write1_ns = 0.8612024156039269
write1_margin_mv = 397.61536526463124
write1_held_mv = 797.8375280563412
margin_mv = 397.61536526463124
read0_ns = 7.386692804291215
read_held0_mv = 799.9999734164973
read_q0_mv = 47.35310990108555
read_held1_mv = 797.8375284591821
read_q1_mv = 799.9999955103822
halfselect_qb_mv = 97.99310004928543
halfselect_duty_max = 0.9918224290013313
halfselect_held1_mv = 797.8375284630134
snm0_mv = 441.54205346374664
snm1_mv = 157.2381357962538
leak_q1_pa = 0.01645738087856178
peer_leak_pa = 0.23333234216299514
leak_ratio_q1 = 0.07053193194737409

[fault_snm1_mv]
tt = 168.45204329147145
ss = 188.31142161226498
ff = 138.96700070658886
sf = 188.41899823885785
fs = 24.507195184033872
