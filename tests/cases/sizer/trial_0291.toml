# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 291
batch = 18
seed = 1
tier = 2
area_um2 = 5.671
width_nm = 5300
height_nm = 1070
deck = 0
place = 3
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 785
l1 = 185
l2 = 275
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 835

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 426.11539820939663
misses = 0
mean = 445.1477211029509
sigma = 9.030421848810956

[screen.rows."hold_snm1@ss"]
worst = 228.60268042823262
misses = 0
mean = 254.68813693375745
sigma = 9.577198658768985

[screen.rows."read_held0@ss"]
worst = 799.9996122670041
misses = 0
mean = 799.9997639068931
sigma = 6.828400560987533e-05

[screen.rows."read_held1@ss"]
worst = 799.4767539747223
misses = 0
mean = 799.6522906389196
sigma = 0.08299758724684561

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.653926225063371
sigma = 19.882716508549112

[screen.rows."write_t1@ss"]
worst = 0.7436242668549369
misses = 0
mean = 0.7035083295925221
sigma = 0.023626394966094054

[screen.rows."halfselect_held1@ss"]
worst = 799.4767539927215
misses = 0
mean = 799.6522906494995
sigma = 0.08299758707034577

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -57.39425652664587
misses = 1
mean = 378.8603998111436
sigma = 113.59196201757264

[violations]
hold_snm0 = -3.1641125406194397
hold_snm1 = -0.442722840745849
read_held0 = -7.999966908405725
read_held1 = -7.96723139729809
write_t0 = -0.9841292052435523
write_t1 = -0.9848942681901488
halfselect_held1 = -7.967231397318909
halfselect_duty = -0.5160710839033122
write_read_16x2 = -2.977982067501251

[nominal]

[nominal.tt]
write0_ns = 0.41425073329862805
write0_margin_mv = 418.94811480072576
write0_held_mv = 799.9997758717823
write1_ns = 0.6230367712739024
write1_margin_mv = 423.00362880772144
write1_held_mv = 799.8497676093064
margin_mv = 418.94811480072576
read0_ns = 3.4023846319284416
read_held0_mv = 799.9997758777984
read_q0_mv = 49.80873253666996
read_held1_mv = 799.8497675788636
read_q1_mv = 799.9999890171359
halfselect_qb_mv = 81.5029486967998
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8497675847386
snm0_mv = 447.4758537846799
snm1_mv = 236.31790026409976
leak_q1_pa = 0.021061277721834415
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.6825627727531466

[nominal.ss]
write0_ns = 0.5832828398621537
write0_margin_mv = 417.38506138435116
write0_held_mv = 799.9997526113877
write1_ns = 0.6981185798405107
write1_margin_mv = 422.05971276724165
write1_held_mv = 799.6952558866909
margin_mv = 417.38506138435116
read0_ns = 6.010269585407215
read_held0_mv = 799.9997526196948
read_q0_mv = 48.67243641941366
read_held1_mv = 799.6952556927981
read_q1_mv = 799.9999820317231
halfselect_qb_mv = 80.64828513786152
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6952557054456
snm0_mv = 445.3635766600058
snm1_mv = 256.9376602244345
leak_q1_pa = 0.014538066930858129
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.205463905656343

[nominal.ff]
write0_ns = 0.3046175304333225
write0_margin_mv = 418.9413492365225
write0_held_mv = 799.9997752119626
write1_ns = 0.5820570903764946
write1_margin_mv = 410.28882058074214
write1_held_mv = 799.7862436376842
margin_mv = 410.28882058074214
read0_ns = 2.418267715694057
read_held0_mv = 799.9997752173283
read_q0_mv = 50.44896490859857
read_held1_mv = 799.7862436217581
read_q1_mv = 799.9999926705925
halfselect_qb_mv = 83.3108637249566
halfselect_duty_max = 0.998476074077189
halfselect_held1_mv = 799.7862436259165
snm0_mv = 440.66443893725665
snm1_mv = 201.32491535906388
leak_q1_pa = 0.03342313405207964
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.10518913120030136

[nominal.sf]
write0_ns = 0.23990537016771007
write0_margin_mv = 419.36488572338425
write0_held_mv = 799.9966907883249
write1_ns = 0.559636810442484
write1_margin_mv = 422.0580973458967
write1_held_mv = 799.9680034051443
margin_mv = 419.36488572338425
read0_ns = 2.396810201111208
read_held0_mv = 799.9966908405726
read_q0_mv = 33.436172696789754
read_held1_mv = 799.9680031281594
read_q1_mv = 799.999700645797
halfselect_qb_mv = 81.55428729655729
halfselect_duty_max = 0.9995619226247072
halfselect_held1_mv = 799.9680033328875
snm0_mv = 382.19460894089985
snm1_mv = 225.71843171411993
leak_q1_pa = 0.10467169665739906
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.19410303750808489

[nominal.fs]
write0_ns = 0.7935397378223872
write0_margin_mv = 412.2143920123714
write0_held_mv = 799.9999842339555
write1_ns = 0.7552865904925596
write1_margin_mv = 397.79820675012513
write1_held_mv = 796.7231397933914
margin_mv = 397.79820675012513
read0_ns = 7.700940542369864
read_held0_mv = 799.9999842342304
read_q0_mv = 48.44556696800434
read_held1_mv = 796.7231397298091
read_q1_mv = 799.9999991629264
halfselect_qb_mv = 110.00918601684111
halfselect_duty_max = 0.9635071083903313
halfselect_held1_mv = 796.7231397318909
snm0_mv = 376.41125406194396
snm1_mv = 104.2722840745849
leak_q1_pa = 0.013947393587288026
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.05977477008631521

[fault_snm1_mv]
tt = 151.77061969251773
ss = 195.24962201864244
ff = 101.73215221577503
sf = 214.37310769865542
fs = 7.324049936515056
