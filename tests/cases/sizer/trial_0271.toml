# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 271
batch = 16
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
l5 = 200
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 426.5784975501166
misses = 0
mean = 444.3609920277246
sigma = 9.135595735239436

[screen.rows."hold_snm1@ss"]
worst = 226.1938956442065
misses = 0
mean = 252.056771546424
sigma = 9.503781744788167

[screen.rows."read_held0@ss"]
worst = 799.9996836202566
misses = 0
mean = 799.9998107828818
sigma = 5.437626335520528e-05

[screen.rows."read_held1@ss"]
worst = 799.366361683108
misses = 0
mean = 799.5838687929597
sigma = 0.102875415790366

[screen.rows."write_t0@ss"]
worst = 0.7741572598314761
misses = 0
mean = 0.6168554553582365
sigma = 0.07184169409238492

[screen.rows."write_t1@ss"]
worst = 0.7552957670821172
misses = 0
mean = 0.7202062720520471
sigma = 0.022808558406937348

[screen.rows."halfselect_held1@ss"]
worst = 799.3663617051066
misses = 0
mean = 799.5838688063074
sigma = 0.10287541592259365

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = 402.4484434528007
misses = 0
mean = 416.42823232646316
sigma = 3.002598103958397
read0_ns_mean = 6.897143257950661
read0_ns_sigma = 4.266754590263668
edge = 19.697407028741665

[violations]
hold_snm0 = -3.0745724703447608
hold_snm1 = -0.5354533959364168
read_held0 = -7.999972402544733
read_held1 = -7.970113952904714
write_t0 = -0.9826285886305111
write_t1 = -0.9846623591672636
halfselect_held1 = -7.970113952919702
halfselect_duty = -0.599456724658608
write_read_16x2 = -2.972816254551592

[nominal]

[nominal.tt]
write0_ns = 0.42752446869251237
write0_margin_mv = 418.64854347097656
write0_held_mv = 799.9998045406019
write1_ns = 0.6287728051572259
write1_margin_mv = 424.5308456790935
write1_held_mv = 799.8292204703068
margin_mv = 418.64854347097656
read0_ns = 3.4470864088304296
read_held0_mv = 799.9998045464091
read_q0_mv = 50.38400476312546
read_held1_mv = 799.8292205451936
read_q1_mv = 799.9999879899133
halfselect_qb_mv = 81.61549208320403
halfselect_duty_max = 0.9997344659641385
halfselect_held1_mv = 799.8292205517633
snm0_mv = 442.3181477295993
snm1_mv = 238.6367600120393
leak_q1_pa = 0.02695803360591327
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 0.8736765344766133

[nominal.ss]
write0_ns = 0.6009266856109043
write0_margin_mv = 417.05406057111446
write0_held_mv = 799.9998007461827
write1_ns = 0.712766175297233
write1_margin_mv = 423.70845866099273
write1_held_mv = 799.6373180756875
margin_mv = 417.05406057111446
read0_ns = 5.07257763258859
read_held0_mv = 799.9998007530767
read_q0_mv = 49.40440891203329
read_held1_mv = 799.6373178611884
read_q1_mv = 799.9999794706042
halfselect_qb_mv = 81.12088633151632
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6373178697424
snm0_mv = 444.4780209004788
snm1_mv = 254.5057183817041
leak_q1_pa = 0.01783881760680609
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 2.706330210625172

[nominal.ff]
write0_ns = 0.32341840019960166
write0_margin_mv = 418.6294521040904
write0_held_mv = 799.9997929425857
write1_ns = 0.5861995124340638
write1_margin_mv = 410.4489777729822
write1_held_mv = 799.7927012339362
margin_mv = 410.4489777729822
read0_ns = 2.4448020405017274
read_held0_mv = 799.9997929479007
read_q0_mv = 51.06908351406511
read_held1_mv = 799.7927012259768
read_q1_mv = 799.9999920554073
halfselect_qb_mv = 83.1273902732817
halfselect_duty_max = 0.9987464565783739
halfselect_held1_mv = 799.792701230667
snm0_mv = 432.698711331517
snm1_mv = 210.05712727223434
leak_q1_pa = 0.04376527705196512
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 0.13773792228799323

[nominal.sf]
write0_ns = 0.2460368993213251
write0_margin_mv = 418.86706949051325
write0_held_mv = 799.997240196141
write1_ns = 0.5645142374557821
write1_margin_mv = 423.675485701587
write1_held_mv = 799.9631050041625
margin_mv = 418.86706949051325
read0_ns = 1.8534665695893864
read_held0_mv = 799.9972402544734
read_q0_mv = 37.18530058575212
read_held1_mv = 799.963104694716
read_q1_mv = 799.9996253062569
halfselect_qb_mv = 81.54716094951823
halfselect_duty_max = 0.999423741362989
halfselect_held1_mv = 799.9631049501294
snm0_mv = 382.5046631477546
snm1_mv = 225.03643487866958
leak_q1_pa = 0.14901663057060238
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27633621653852725

[nominal.fs]
write0_ns = 0.8685705684744445
write0_margin_mv = 411.7542337787705
write0_held_mv = 799.9999858412407
write1_ns = 0.7668820416368192
write1_margin_mv = 397.2816254551592
write1_held_mv = 797.0113953079887
margin_mv = 397.2816254551592
read0_ns = 8.056994795849732
read_held0_mv = 799.9999858415534
read_q0_mv = 47.93916903436507
read_held1_mv = 797.0113952904713
read_q1_mv = 799.9999992166364
halfselect_qb_mv = 103.30773905996766
halfselect_duty_max = 0.9718456724658608
halfselect_held1_mv = 797.0113952919702
snm0_mv = 367.4572470344761
snm1_mv = 113.54533959364169
leak_q1_pa = 0.013157587062460735
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.056389924578382385

[fault_snm1_mv]
tt = 161.747102208711
ss = 197.7914303107574
ff = 118.93680727456072
sf = 215.03812662607527
fs = 23.430038580956676
