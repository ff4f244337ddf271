# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 161
batch = 10
seed = 1
tier = 2
area_um2 = 6.6611
width_nm = 5645
height_nm = 1180
deck = 0
place = 1

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 335
l3 = 285
l4 = 255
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
worst = 446.4918555058183
misses = 0
mean = 466.77655227783185
sigma = 9.36905143952232

[screen.rows."hold_snm1@ss"]
worst = 204.61736486350708
misses = 0
mean = 226.62600534383958
sigma = 9.232027183120554

[screen.rows."read_held0@ss"]
worst = 799.9997106395405
misses = 0
mean = 799.999829721744
sigma = 5.00045421581399e-05

[screen.rows."read_held1@ss"]
worst = 799.2848715936472
misses = 0
mean = 799.536714881826
sigma = 0.11856210591127767

[screen.rows."write_t0@ss"]
worst = 0.8244766963415717
misses = 0
mean = 0.672805887129606
sigma = 0.07091837467138774

[screen.rows."write_t1@ss"]
worst = 0.8013013753405431
misses = 0
mean = 0.7491635128349697
sigma = 0.025009051193721037

[screen.rows."halfselect_held1@ss"]
worst = 799.2848716815303
misses = 0
mean = 799.5367149331986
sigma = 0.11856210413066659

[screen.rows."halfselect_duty@ss"]
worst = 0.9962987881153822
misses = 0
mean = 0.998121461753423
sigma = 0.0007109528442389139
edge = 0.9959886032207063

[screen.rows."write_read_16x2@ss"]
worst = 181.66984739510522
misses = 0
mean = 409.26978343096533
sigma = 48.49035447766563
read0_ns_mean = 8.830004106839791
read0_ns_sigma = 6.845147482056703
edge = 29.3654465530099

[violations]
hold_snm0 = -3.272307028825841
hold_snm1 = -0.4607856625350405
read_held0 = -7.999974308624352
read_held1 = -7.967579213420354
write_t0 = -0.9827187913556616
write_t1 = -0.9836087986899708
halfselect_held1 = -7.967579213502079
halfselect_duty = -0.49382515898346857
write_read_16x2 = -2.974467487047524

[nominal]

[nominal.tt]
write0_ns = 0.47650140380384265
write0_margin_mv = 421.16021217272385
write0_held_mv = 799.9998208337046
write1_ns = 0.6424890807793275
write1_margin_mv = 426.08360387036583
write1_held_mv = 799.8145551155992
margin_mv = 421.16021217272385
read0_ns = 3.6460081376067848
read_held0_mv = 799.9998208391133
read_q0_mv = 51.649645354680864
read_held1_mv = 799.8145550230764
read_q1_mv = 799.9999588959234
halfselect_qb_mv = 81.70438269836728
halfselect_duty_max = 0.9987206496298313
halfselect_held1_mv = 799.8145550497131
snm0_mv = 478.46744117270475
snm1_mv = 219.32789899519824
leak_q1_pa = 0.03528167341615429
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 1.143487641523357

[nominal.ss]
write0_ns = 0.6573826867055814
write0_margin_mv = 419.37718672550216
write0_held_mv = 799.9998204351135
write1_ns = 0.7421372368319652
write1_margin_mv = 425.3398717264354
write1_held_mv = 799.5986059205673
margin_mv = 419.37718672550216
read0_ns = 5.8817638299694295
read_held0_mv = 799.9998204418522
read_q0_mv = 50.23052058141276
read_held1_mv = 799.5986055884277
read_q1_mv = 799.9999379649004
halfselect_qb_mv = 81.3869154309924
halfselect_duty_max = 0.9984848480671644
halfselect_held1_mv = 799.5986056296625
snm0_mv = 465.8828177283988
snm1_mv = 228.50220363009072
leak_q1_pa = 0.022517578079916944
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 3.415022362536175

[nominal.ff]
write0_ns = 0.35333453690668826
write0_margin_mv = 421.23848754966804
write0_held_mv = 799.9998070500483
write1_ns = 0.5952642541673328
write1_margin_mv = 411.25445188512145
write1_held_mv = 799.7838100082053
margin_mv = 411.25445188512145
read0_ns = 2.550266961196087
read_held0_mv = 799.9998070554085
read_q0_mv = 52.95765458167926
read_held1_mv = 799.7838099724976
read_q1_mv = 799.9999695906138
halfselect_qb_mv = 83.14056793096535
halfselect_duty_max = 0.9979216326028109
halfselect_held1_mv = 799.7838099932353
snm0_mv = 484.0742769781675
snm1_mv = 198.47402475353618
leak_q1_pa = 0.059227145757234645
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.18639837853330968

[nominal.sf]
write0_ns = 0.295195798094646
write0_margin_mv = 421.3681524168991
write0_held_mv = 799.997430795677
write1_ns = 0.5778968503931594
write1_margin_mv = 425.16664923189853
write1_held_mv = 799.9598412867033
margin_mv = 421.3681524168991
read0_ns = 2.289345836564479
read_held0_mv = 799.9974308624352
read_q0_mv = 41.32811370600839
read_held1_mv = 799.959840693824
read_q1_mv = 799.9989281138679
halfselect_qb_mv = 81.51245013972824
halfselect_duty_max = 0.9980892082676291
halfselect_held1_mv = 799.9598415650407
snm0_mv = 387.23070288258407
snm1_mv = 192.0774646666903
leak_q1_pa = 0.21472905918640262
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.39819524721357463

[nominal.fs]
write0_ns = 0.8640604322169185
write0_margin_mv = 414.191304936934
write0_held_mv = 799.9999872623197
write1_ns = 0.819560065501463
write1_margin_mv = 397.4467487047524
write1_held_mv = 796.7579198381262
margin_mv = 397.4467487047524
read0_ns = 8.232772533246987
read_held0_mv = 799.9999872625664
read_q0_mv = 53.15377424798445
read_held1_mv = 796.7579213420354
read_q1_mv = 799.9999974350725
halfselect_qb_mv = 108.42450388265755
halfselect_duty_max = 0.9612825158983469
halfselect_held1_mv = 796.7579213502079
snm0_mv = 436.6247060920249
snm1_mv = 106.07856625350405
leak_q1_pa = 0.014308866591594693
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06132394596563748

[fault_snm1_mv]
tt = 161.88122115071855
ss = 191.4686115897946
ff = 121.69246460102732
sf = 186.85804921314997
fs = 23.676111042947785
