# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 128
batch = 8
seed = 1
tier = 2
area_um2 = 6.7158
width_nm = 5460
height_nm = 1230
deck = 0
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 280
l2 = 325
l3 = 310
l4 = 335
l5 = 180
w3 = 810
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 454.2625291734741
misses = 0
mean = 478.9686084730598
sigma = 10.871520647523024

[screen.rows."hold_snm1@ss"]
worst = 200.4625636551094
misses = 0
mean = 219.19518409232893
sigma = 7.260017945297276

[screen.rows."read_held0@ss"]
worst = 799.999551331626
misses = 0
mean = 799.9997174631332
sigma = 7.89574022294611e-05

[screen.rows."read_held1@ss"]
worst = 799.6851125154138
misses = 0
mean = 799.7870400378627
sigma = 0.046802859499029625

[screen.rows."write_t0@ss"]
worst = 0.7401630057372621
misses = 0
mean = 0.6151275383484209
sigma = 0.05709715197364493

[screen.rows."write_t1@ss"]
worst = 0.7704589344498771
misses = 0
mean = 0.7399267539614911
sigma = 0.020489265547581254

[screen.rows."halfselect_held1@ss"]
worst = 799.6851126536718
misses = 0
mean = 799.7870401292922
sigma = 0.04680285830005627

[screen.rows."halfselect_duty@ss"]
worst = 0.9991490803658962
misses = 0
mean = 0.9996575087231273
sigma = 0.0002536084998115644
edge = 0.9988966832236926

[screen.rows."write_read_16x2@ss"]
worst = 135.32113187676114
misses = 0
mean = 405.5099508486475
sigma = 57.84512248174696
read0_ns_mean = 8.733525859501304
read0_ns_sigma = 7.798791761902469
edge = 32.12990114520871

[violations]
hold_snm0 = -3.3432976425709184
hold_snm1 = -0.260973186353618
read_held0 = -7.999964707769167
read_held1 = -7.961563408466725
write_t0 = -0.9845469650307855
write_t1 = -0.9840099534774509
halfselect_held1 = -7.9615634104905295
halfselect_duty = -0.20195005176961378
write_read_16x2 = -2.9835175219375794

[nominal]

[nominal.tt]
write0_ns = 0.4251537536332499
write0_margin_mv = 420.2541956090779
write0_held_mv = 799.9997437653367
write1_ns = 0.6443749118028848
write1_margin_mv = 423.8040444263825
write1_held_mv = 799.8931767201572
margin_mv = 420.2541956090779
read0_ns = 3.7141399581424395
read_held0_mv = 799.9997437730369
read_q0_mv = 53.29853677294578
read_held1_mv = 799.893176507798
read_q1_mv = 799.999900189967
halfselect_qb_mv = 78.01827073552431
halfselect_duty_max = 0.9988376591354609
halfselect_held1_mv = 799.8931765675476
snm0_mv = 498.73586919238454
snm1_mv = 208.81787902326087
leak_q1_pa = 0.06385391288239638
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.0696227071324103

[nominal.ss]
write0_ns = 0.6032704127296
write0_margin_mv = 418.489974534055
write0_held_mv = 799.9997056136425
write1_ns = 0.7379858519096416
write1_margin_mv = 422.84921328571687
write1_held_mv = 799.8110916284924
margin_mv = 418.489974534055
read0_ns = 5.3582186266403795
read_held0_mv = 799.9997056219947
read_q0_mv = 48.75352113896134
read_held1_mv = 799.8110913402724
read_q1_mv = 799.9998657779694
halfselect_qb_mv = 77.47531692266422
halfselect_duty_max = 0.9995842427015305
halfselect_held1_mv = 799.8110914288883
snm0_mv = 478.2023925953735
snm1_mv = 220.25490236168818
leak_q1_pa = 0.036706355122269343
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 5.566896366245727

[nominal.ff]
write0_ns = 0.31339001855991455
write0_margin_mv = 420.43059240390755
write0_held_mv = 799.9997481819487
write1_ns = 0.5948376080472713
write1_margin_mv = 411.15434715641373
write1_held_mv = 799.7845551187033
margin_mv = 411.15434715641373
read0_ns = 2.7171514910594396
read_held0_mv = 799.9997481889569
read_q0_mv = 57.80513265376921
read_held1_mv = 799.7845550331648
read_q1_mv = 799.9999201584471
halfselect_qb_mv = 79.35873908712726
halfselect_duty_max = 0.9968701377511024
halfselect_held1_mv = 799.7845550803701
snm0_mv = 506.70330611933014
snm1_mv = 183.62935962505736
leak_q1_pa = 0.11578458227895488
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.3643947065154242

[nominal.sf]
write0_ns = 0.2556030185107847
write0_margin_mv = 420.9483159018204
write0_held_mv = 799.9964706723405
write1_ns = 0.5809208470056433
write1_margin_mv = 422.66089846903975
write1_held_mv = 799.9760976607085
margin_mv = 420.9483159018204
read0_ns = 2.6326938516305916
read_held0_mv = 799.9964707769167
read_q0_mv = 47.58371452556642
read_held1_mv = 799.9760962236177
read_q1_mv = 799.9983549844818
halfselect_qb_mv = 78.0570565027802
halfselect_duty_max = 0.9981798604130745
halfselect_held1_mv = 799.9760974114038
snm0_mv = 394.3297642570918
snm1_mv = 186.68295124549653
leak_q1_pa = 0.2570830221531456
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.476734371231351

[nominal.fs]
write0_ns = 0.7726517484607243
write0_margin_mv = 413.5624629925401
write0_held_mv = 799.9999795414368
write1_ns = 0.7995023261274525
write1_margin_mv = 398.35175219375793
write1_held_mv = 796.1563412351329
margin_mv = 398.35175219375793
read0_ns = 7.13596078624478
read_held0_mv = 799.9999795417165
read_q0_mv = 45.81310121591404
read_held1_mv = 796.1563408466725
read_q1_mv = 799.9999919196831
halfselect_qb_mv = 139.77807172251627
halfselect_duty_max = 0.9320950051769614
halfselect_held1_mv = 796.1563410490529
snm0_mv = 467.61674791678496
snm1_mv = 86.0973186353618
leak_q1_pa = 0.03447722102685473
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.14775952843129259

[fault_snm1_mv]
tt = 150.25975093552972
ss = 184.8087583798243
ff = 105.78168120604272
sf = 181.63429813348625
fs = 4.016359059481314
