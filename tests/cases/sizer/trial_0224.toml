# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 224
batch = 14
seed = 1
tier = 2
area_um2 = 5.5588
width_nm = 5345
height_nm = 1040
deck = 0
place = 0

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 260
l3 = 215
l4 = 190
l5 = 200
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 436.62276920123895
misses = 0
mean = 455.06061146701404
sigma = 10.981350409964802

[screen.rows."hold_snm1@ss"]
worst = 204.01347789473414
misses = 0
mean = 234.47255765841706
sigma = 11.247005542117273

[screen.rows."read_held0@ss"]
worst = 799.9997483833928
misses = 0
mean = 799.9998684054
sigma = 4.498138741818129e-05

[screen.rows."read_held1@ss"]
worst = 798.5943477920646
misses = 0
mean = 799.169040941145
sigma = 0.2635512869580449

[screen.rows."write_t0@ss"]
worst = 0.9059049652246038
misses = 0
mean = 0.6703647629048705
sigma = 0.10683016751323532

[screen.rows."write_t1@ss"]
worst = 0.8814050799827697
misses = 0
mean = 0.7975765677777756
sigma = 0.04588411745733771

[screen.rows."halfselect_held1@ss"]
worst = 798.5943478249394
misses = 0
mean = 799.1690409591407
sigma = 0.2635512864399659

[screen.rows."halfselect_duty@ss"]
worst = 0.9932885905727744
misses = 0
mean = 0.996890987851657
sigma = 0.0014654545826512432
edge = 0.9924946241037033

[screen.rows."write_read_16x2@ss"]
worst = 416.45125283888564
misses = 0
mean = 417.3606170668713
sigma = 0.47628229071182226
read0_ns_mean = 7.585107890094649
read0_ns_sigma = 3.7388304958215532
edge = 18.80159937755931

[violations]
hold_snm0 = -3.166099334055305
hold_snm1 = -0.37606649324096436
read_held0 = -7.999964172017664
read_held1 = -7.952838163982606
write_t0 = -0.9820953207705007
write_t1 = -0.982385127673052
halfselect_held1 = -7.9528381642372095
halfselect_duty = -0.394725489377975
write_read_16x2 = -2.9508380128405474

[nominal]

[nominal.tt]
write0_ns = 0.43209102529228716
write0_margin_mv = 419.0878834764996
write0_held_mv = 799.9998002669273
write1_ns = 0.6441122993545036
write1_margin_mv = 428.0240108534687
write1_held_mv = 799.760413039805
margin_mv = 419.0878834764996
read0_ns = 3.346582100361971
read_held0_mv = 799.9998002762131
read_q0_mv = 63.353417629368316
read_held1_mv = 799.7604130702027
read_q1_mv = 799.9999693094526
halfselect_qb_mv = 92.40656619448298
halfselect_duty_max = 0.9985718810930848
halfselect_held1_mv = 799.7604130930877
snm0_mv = 457.44769346238195
snm1_mv = 225.1274779170855
leak_q1_pa = 0.0636479966951871
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.062832600990266

[nominal.ss]
write0_ns = 0.6383412934550421
write0_margin_mv = 417.42596692892397
write0_held_mv = 799.9998600412615
write1_ns = 0.7688491529553119
write1_margin_mv = 427.80408434266457
write1_held_mv = 799.3106745439981
margin_mv = 417.42596692892397
read0_ns = 5.901105135886581
read_held0_mv = 799.9998600476865
read_q0_mv = 59.675463213283706
read_held1_mv = 799.3106737858864
read_q1_mv = 799.9999830585599
halfselect_qb_mv = 90.94740765280774
halfselect_duty_max = 0.9978284472599626
halfselect_held1_mv = 799.3106737990483
snm0_mv = 454.86014280645
snm1_mv = 238.21610591228986
leak_q1_pa = 0.015289548857742377
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.3194275886616107

[nominal.ff]
write0_ns = 0.30495274416781015
write0_margin_mv = 418.7209581175387
write0_held_mv = 799.9996964967303
write1_ns = 0.5879789741286316
write1_margin_mv = 409.8058488624142
write1_held_mv = 799.7804021724313
margin_mv = 409.8058488624142
read0_ns = 2.171262029293402
read_held0_mv = 799.999696509966
read_q0_mv = 67.13600346454157
read_held1_mv = 799.7804021351805
read_q1_mv = 799.9999149247891
halfselect_qb_mv = 96.58712871287135
halfselect_duty_max = 0.9981912393122911
halfselect_held1_mv = 799.7804021970659
snm0_mv = 457.0925174966438
snm1_mv = 204.43636575746578
leak_q1_pa = 0.41489783777542094
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 1.3057636438575144

[nominal.sf]
write0_ns = 0.24741210997795982
write0_margin_mv = 418.5811022744322
write0_held_mv = 799.9964170673213
write1_ns = 0.5656933721947013
write1_margin_mv = 427.5103426761384
write1_held_mv = 799.9584267029604
margin_mv = 418.5811022744322
read0_ns = 1.7630264646741693
read_held0_mv = 799.9964172017665
read_q0_mv = 49.608956312280384
read_held1_mv = 799.9584263007455
read_q1_mv = 799.9989908358995
halfselect_qb_mv = 92.17721526031124
halfselect_duty_max = 0.9981782017275691
halfselect_held1_mv = 799.9584271622821
snm0_mv = 376.6099334055305
snm1_mv = 207.74625807935303
leak_q1_pa = 0.5235023685547657
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.9707868876871462

[nominal.fs]
write0_ns = 0.8952339614749665
write0_margin_mv = 411.0670388352617
write0_held_mv = 799.9999883376727
write1_ns = 0.8807436163474023
write1_margin_mv = 395.08380128405474
write1_held_mv = 795.2838165683221
margin_mv = 395.08380128405474
read0_ns = 9.114477387359443
read_held0_mv = 799.9999883380463
read_q0_mv = 61.946607485208325
read_held1_mv = 795.2838163982606
read_q1_mv = 799.9999985838057
halfselect_qb_mv = 144.41975308641986
halfselect_duty_max = 0.9513725489377975
halfselect_held1_mv = 795.283816423721
snm0_mv = 393.93526071875954
snm1_mv = 97.60664932409644
leak_q1_pa = 0.016781842378555813
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07192218636566554

[fault_snm1_mv]
tt = 155.17104348340578
ss = 157.09642220726866
ff = 147.26883958441067
sf = 202.0451055606944
fs = 0.24065093811637586
