# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 175
batch = 10
seed = 1
tier = 2
area_um2 = 5.8969000000000005
width_nm = 5410
height_nm = 1090
deck = 3
place = 1
refused = "tier 3 screen: write_t0@ss: 11 of 24 copies miss; write_read_16x2@ss: 11 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 805
l1 = 185
l2 = 175
l3 = 300
l4 = 180
l5 = 200
w3 = 640
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 429.2489594954358
misses = 0
mean = 453.45413894616024
sigma = 10.763397353961244

[screen.rows."hold_snm1@ss"]
worst = 212.09262257299918
misses = 0
mean = 235.1493700933966
sigma = 8.926670687597497

[screen.rows."read_held0@ss"]
worst = 799.9994041636922
misses = 0
mean = 799.9996541028639
sigma = 0.00010863624766037895

[screen.rows."read_held1@ss"]
worst = 799.2960625234402
misses = 0
mean = 799.5481322431718
sigma = 0.1185953822779632

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 11
mean = 45.30068452666051
sigma = 49.519055123419655

[screen.rows."write_t1@ss"]
worst = 0.8129756493358116
misses = 0
mean = 0.7169111774502396
sigma = 0.04354442496821143

[screen.rows."halfselect_held1@ss"]
worst = 799.2960625819269
misses = 0
mean = 799.5481322588612
sigma = 0.11859535850390222

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -261.3824443479971
misses = 11
mean = 169.52121969788132
sigma = 254.41025058803163

[violations]
hold_snm0 = -2.957088377543067
hold_snm1 = -0.4544923805788039
read_held0 = -7.9999217535975955
read_held1 = -7.964829633054062
write_t0 = -0.9807005757183872
write_t1 = -0.9832934874586996
halfselect_held1 = -7.964829633144586
halfselect_duty = -0.5431621586382385
write_read_16x2 = -1.459480720622291

[nominal]

[nominal.tt]
write0_ns = 0.42259440861807995
write0_margin_mv = 415.14286412693735
write0_held_mv = 799.999574089991
write1_ns = 0.6289597944072796
write1_margin_mv = 423.22727425329265
write1_held_mv = 799.8522784899371
margin_mv = 415.14286412693735
read0_ns = 3.46164537605479
read_held0_mv = 799.999574102568
read_q0_mv = 51.66614642904255
read_held1_mv = 799.8522783519408
read_q1_mv = 799.9999751393398
halfselect_qb_mv = 94.55300601985778
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8522783722436
snm0_mv = 465.66192585798154
snm1_mv = 228.73555126476418
leak_q1_pa = 0.019428896404010326
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.6297262510180244

[nominal.ss]
write0_ns = 0.6455508921825004
write0_margin_mv = 245.9480720622291
write0_held_mv = 799.9996366706996
write1_ns = 0.7150069824209453
write1_margin_mv = 422.2599552798788
write1_held_mv = 799.6102950043364
margin_mv = 245.9480720622291
read0_ns = 31.198968184745794
read_held0_mv = 799.999636680781
read_q0_mv = 45.5691082234253
read_held1_mv = 799.6102947219767
read_q1_mv = 799.9999610115939
halfselect_qb_mv = 91.28324628364811
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6102947613101
snm0_mv = 452.49662062033707
snm1_mv = 236.93393632157378
leak_q1_pa = 0.01368020437360104
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.0747437266168482

[nominal.ff]
write0_ns = 0.27978344216603546
write0_margin_mv = 415.0863000967105
write0_held_mv = 799.9993993099455
write1_ns = 0.5762296439631029
write1_margin_mv = 410.55400851233867
write1_held_mv = 799.8262222584085
margin_mv = 410.55400851233867
read0_ns = 2.2697769358748303
read_held0_mv = 799.9993993287675
read_q0_mv = 58.19773616856649
read_held1_mv = 799.8262222410729
read_q1_mv = 799.9999826728435
halfselect_qb_mv = 99.41472719893322
halfselect_duty_max = 0.9987772759050131
halfselect_held1_mv = 799.8262222582573
snm0_mv = 471.71439590813884
snm1_mv = 211.9687430071804
leak_q1_pa = 0.03004842201155978
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.09456876954620003

[nominal.sf]
write0_ns = 0.21664837337573495
write0_margin_mv = 416.5074718528077
write0_held_mv = 799.9921752231439
write1_ns = 0.5448537863225482
write1_margin_mv = 422.2779548059604
write1_held_mv = 799.9723650635012
margin_mv = 416.5074718528077
read0_ns = 7.349835890174106
read_held0_mv = 799.9921753597596
read_q0_mv = 34.74645368673821
read_held1_mv = 799.9723647129567
read_q1_mv = 799.9994543836888
halfselect_qb_mv = 94.94483112053972
halfselect_duty_max = 0.9978650519624352
halfselect_held1_mv = 799.9723653116963
snm0_mv = 355.7088377543067
snm1_mv = 201.55404958305976
leak_q1_pa = 0.09311387438923537
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.17267109711149511

[nominal.fs]
write0_ns = 0.9649712140806397
write0_margin_mv = 408.20904773518447
write0_held_mv = 799.9999760254394
write1_ns = 0.8353256270650178
write1_margin_mv = 398.0051928731497
write1_held_mv = 796.4829645667658
margin_mv = 398.0051928731497
read0_ns = 8.562649508954706
read_held0_mv = 799.9999760258256
read_q0_mv = 44.4674742497081
read_held1_mv = 796.4829633054062
read_q1_mv = 799.9999978183478
halfselect_qb_mv = 118.85762509928524
halfselect_duty_max = 0.9662162158638239
halfselect_held1_mv = 796.4829633144585
snm0_mv = 431.58032243050724
snm1_mv = 105.4492380578804
leak_q1_pa = 0.013072162034603003
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.0560235552716354

[fault_snm1_mv]
tt = 99.9665452366872
ss = 108.29241372724465
ff = 83.18571693693102
sf = 185.44877330348135
fs = 8.33403506976889e-08
