# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 188
batch = 11
seed = 1
tier = 2
area_um2 = 6.725
width_nm = 5380
height_nm = 1250
deck = 2
place = 2

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 260
l3 = 285
l4 = 345
l5 = 195
w3 = 810
w5 = 1060

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 446.33654133784444
misses = 0
mean = 466.1840798526707
sigma = 9.888742227595873

[screen.rows."hold_snm1@ss"]
worst = 207.93010444663122
misses = 0
mean = 231.7697364845935
sigma = 10.954698293821764

[screen.rows."read_held0@ss"]
worst = 799.99972562329
misses = 0
mean = 799.999837844784
sigma = 4.680934737678422e-05

[screen.rows."read_held1@ss"]
worst = 799.3974232750177
misses = 0
mean = 799.6084549144301
sigma = 0.09908984182830126

[screen.rows."write_t0@ss"]
worst = 0.8799596969624695
misses = 0
mean = 0.6455447007481411
sigma = 0.10464542445887158

[screen.rows."write_t1@ss"]
worst = 0.8275159780342136
misses = 0
mean = 0.7662215674728188
sigma = 0.029092116087282842

[screen.rows."halfselect_held1@ss"]
worst = 799.3974233307563
misses = 0
mean = 799.6084549472371
sigma = 0.09908984275171862

[screen.rows."halfselect_duty@ss"]
worst = 0.9955752203240991
misses = 0
mean = 0.9976999582722783
sigma = 0.0007264636100113937
edge = 0.9955205674422442

[screen.rows."write_read_16x2@ss"]
worst = 415.29779127086584
misses = 0
mean = 416.1679283507103
sigma = 0.41993875316591744
read0_ns_mean = 7.112712153271334
read0_ns_sigma = 2.3234945441159103
edge = 14.083195785619065

[violations]
hold_snm0 = -3.352234460057813
hold_snm1 = -0.4777470804621366
read_held0 = -7.999977901643188
read_held1 = -7.971070056346438
write_t0 = -0.983342134629165
write_t1 = -0.9835855990169838
halfselect_held1 = -7.97107005642297
halfselect_duty = -0.5045521230846639
write_read_16x2 = -2.9689520336554374

[nominal]

[nominal.tt]
write0_ns = 0.41528093281955236
write0_margin_mv = 417.7223373395453
write0_held_mv = 799.9998271781038
write1_ns = 0.6482736272710099
write1_margin_mv = 426.5089147648631
write1_held_mv = 799.8436096846723
margin_mv = 417.7223373395453
read0_ns = 3.6202038495668347
read_held0_mv = 799.9998271858462
read_q0_mv = 63.3625728880815
read_held1_mv = 799.8436095711011
read_q1_mv = 799.9999224754066
halfselect_qb_mv = 77.43715791607548
halfselect_duty_max = 0.9982515210285783
halfselect_held1_mv = 799.8436096163929
snm0_mv = 483.20131131784257
snm1_mv = 216.51378020359326
leak_q1_pa = 0.06355766607457625
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.0600208034634955

[nominal.ss]
write0_ns = 0.616947098612405
write0_margin_mv = 416.1762959384815
write0_held_mv = 799.9998291901966
write1_ns = 0.7525352556968699
write1_margin_mv = 425.9314836056145
write1_held_mv = 799.6601207617227
margin_mv = 416.1762959384815
read0_ns = 6.110855715808057
read_held0_mv = 799.9998291989433
read_q0_mv = 59.685902380201455
read_held1_mv = 799.6601209533054
read_q1_mv = 799.9999611049425
halfselect_qb_mv = 77.59575005047452
halfselect_duty_max = 0.997999332845211
halfselect_held1_mv = 799.6601209742688
snm0_mv = 465.7599992768019
snm1_mv = 234.08897915737882
leak_q1_pa = 0.01519769870089197
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.3054939016834073

[nominal.ff]
write0_ns = 0.2819443403703019
write0_margin_mv = 417.38697672557663
write0_held_mv = 799.9998098570242
write1_ns = 0.5935204635233475
write1_margin_mv = 411.0443509042506
write1_held_mv = 799.7990632007424
margin_mv = 411.0443509042506
read0_ns = 2.342255383525213
read_held0_mv = 799.9998098653059
read_q0_mv = 67.14480840899115
read_held1_mv = 799.7990630301615
read_q1_mv = 799.9997715879198
halfselect_qb_mv = 78.2432149813213
halfselect_duty_max = 0.9973770147189498
halfselect_held1_mv = 799.79906315094
snm0_mv = 496.43882232792726
snm1_mv = 191.78632536752164
leak_q1_pa = 0.41508223401795025
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 1.3063377339854139

[nominal.sf]
write0_ns = 0.23502774948816985
write0_margin_mv = 417.32305352140145
write0_held_mv = 799.997790083964
write1_ns = 0.5810331793610288
write1_margin_mv = 425.44077153375457
write1_held_mv = 799.961824109794
margin_mv = 417.32305352140145
read0_ns = 1.725132743878703
read_held0_mv = 799.9977901643188
read_q0_mv = 50.04254868439901
read_held1_mv = 799.9618224730594
read_q1_mv = 799.997363994668
halfselect_qb_mv = 77.17425835339753
halfselect_duty_max = 0.9975005052983761
halfselect_held1_mv = 799.9618242951015
snm0_mv = 395.2234460057813
snm1_mv = 180.741567130429
leak_q1_pa = 0.5234367840803799
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.9706652673247675

[nominal.fs]
write0_ns = 0.8328932685417509
write0_margin_mv = 409.9187159988301
write0_held_mv = 799.9999861904118
write1_ns = 0.8207200491508075
write1_margin_mv = 396.89520336554375
write1_held_mv = 797.1070046120938
margin_mv = 396.89520336554375
read0_ns = 9.906304556473685
read_held0_mv = 799.9999861908431
read_q0_mv = 61.94790868125871
read_held1_mv = 797.1070056346438
read_q1_mv = 799.9999966487428
halfselect_qb_mv = 101.09296482412068
halfselect_duty_max = 0.9623552123084664
halfselect_held1_mv = 797.107005642297
snm0_mv = 435.4891295607662
snm1_mv = 107.77470804621366
leak_q1_pa = 0.017311672928510546
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07419288887236772

[fault_snm1_mv]
tt = 175.3824520234244
ss = 204.4394376997892
ff = 140.5383106200386
sf = 177.7576604350371
fs = 41.18050780817152
