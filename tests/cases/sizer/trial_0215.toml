# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 215
batch = 13
seed = 1
tier = 2
area_um2 = 6.81875
width_nm = 5455
height_nm = 1250
deck = 1
place = 3

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 260
l3 = 260
l4 = 345
l5 = 200
w3 = 595
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 430.0981844267838
misses = 0
mean = 450.25405455719164
sigma = 9.099897895197737

[screen.rows."hold_snm1@ss"]
worst = 222.4370774730887
misses = 0
mean = 243.00904762287652
sigma = 9.54306176093317

[screen.rows."read_held0@ss"]
worst = 799.9995689288754
misses = 0
mean = 799.9997298702252
sigma = 7.288297644752364e-05

[screen.rows."read_held1@ss"]
worst = 799.6309355581461
misses = 0
mean = 799.7483713671663
sigma = 0.056145761408393315

[screen.rows."write_t0@ss"]
worst = 0.780480620522841
misses = 0
mean = 0.6113628781780954
sigma = 0.07657598990764002

[screen.rows."write_t1@ss"]
worst = 0.7589441342105232
misses = 0
mean = 0.7285557031722357
sigma = 0.02064060445809915

[screen.rows."halfselect_held1@ss"]
worst = 799.6309356164487
misses = 0
mean = 799.7483714030271
sigma = 0.056145760998556234

[screen.rows."halfselect_duty@ss"]
worst = 0.9981824783608317
misses = 0
mean = 0.9993179038089389
sigma = 0.00040227559557915235
edge = 0.9981110770222015

[screen.rows."write_read_16x2@ss"]
worst = 379.4753237030459
misses = 0
mean = 414.6779575703024
sigma = 7.50744165432814
read0_ns_mean = 7.3070772505436326
read0_ns_sigma = 4.52453276920586
edge = 20.88067555816121

[violations]
hold_snm0 = -3.173140864277413
hold_snm1 = -0.704824832795795
read_held0 = -7.999966988333506
read_held1 = -7.979648166440257
write_t0 = -0.983242000473315
write_t1 = -0.9845799632164994
halfselect_held1 = -7.979648166453554
halfselect_duty = -0.701528961718082
write_read_16x2 = -2.9811837418557197

[nominal]

[nominal.tt]
write0_ns = 0.42174255158712626
write0_margin_mv = 417.75158772514226
write0_held_mv = 799.9997303909287
write1_ns = 0.6357176970411587
write1_margin_mv = 424.452766237456
write1_held_mv = 799.8911231155914
margin_mv = 417.75158772514226
read0_ns = 3.642540360717021
read_held0_mv = 799.9997303995301
read_q0_mv = 52.505620306869346
read_held1_mv = 799.8911230691717
read_q1_mv = 799.999964249388
halfselect_qb_mv = 77.6199426328503
halfselect_duty_max = 0.9995494680479169
halfselect_held1_mv = 799.8911230877326
snm0_mv = 462.1041035897278
snm1_mv = 237.28942559176934
leak_q1_pa = 0.03523678744621339
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.1420890613139918

[nominal.ss]
write0_ns = 0.5951115423478228
write0_margin_mv = 416.2254855643206
write0_held_mv = 799.9997169543723
write1_ns = 0.7231012930609353
write1_margin_mv = 423.56429695070716
write1_held_mv = 799.7771876164935
margin_mv = 416.2254855643206
read0_ns = 5.34679630079836
read_held0_mv = 799.9997169656507
read_q0_mv = 51.495460026111
read_held1_mv = 799.7771874529817
read_q1_mv = 799.999946033101
halfselect_qb_mv = 77.43493577981657
halfselect_duty_max = 0.9993384778499603
halfselect_held1_mv = 799.777187481365
snm0_mv = 449.6762780025231
snm1_mv = 244.40963593324
leak_q1_pa = 0.022464235333030658
peer_leak_pa = 0.00659173236827737
leak_ratio_q1 = 3.407941050692457

[nominal.ff]
write0_ns = 0.3139207693508457
write0_margin_mv = 417.6856187146993
write0_held_mv = 799.9997211415217
write1_ns = 0.589869224091359
write1_margin_mv = 411.23944023953396
write1_held_mv = 799.8366841048658
margin_mv = 411.23944023953396
read0_ns = 2.570050671134126
read_held0_mv = 799.9997211494117
read_q0_mv = 53.27303347348292
read_held1_mv = 799.8366840762588
read_q1_mv = 799.9999743926575
halfselect_qb_mv = 78.40665968435124
halfselect_duty_max = 0.9989491458982229
halfselect_held1_mv = 799.8366840911793
snm0_mv = 465.85324083040456
snm1_mv = 217.3154695559267
leak_q1_pa = 0.059123279189110534
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.18607250780028006

[nominal.sf]
write0_ns = 0.24044829195228345
write0_margin_mv = 417.8328751408211
write0_held_mv = 799.9966987510608
write1_ns = 0.5730337207473184
write1_margin_mv = 423.3008147779139
write1_held_mv = 799.9728780314631
margin_mv = 417.8328751408211
read0_ns = 1.9402848189484985
read_held0_mv = 799.9966988333506
read_q0_mv = 40.52930866657639
read_held1_mv = 799.9728771813706
read_q1_mv = 799.9990651577627
halfselect_qb_mv = 77.69026207394528
halfselect_duty_max = 0.9988513821735978
halfselect_held1_mv = 799.9728777923051
snm0_mv = 377.3140864277413
snm1_mv = 201.92286104453902
leak_q1_pa = 0.21467159647126088
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.39808660693210923

[nominal.fs]
write0_ns = 0.837899976334251
write0_margin_mv = 410.9231110470832
write0_held_mv = 799.999978131101
write1_ns = 0.7710018391750282
write1_margin_mv = 398.11837418557195
write1_held_mv = 797.9648157953432
margin_mv = 398.11837418557195
read0_ns = 8.717020207596107
read_held0_mv = 799.9999781315752
read_q0_mv = 50.00280528357376
read_held1_mv = 797.9648166440257
read_q1_mv = 799.9999979118317
halfselect_qb_mv = 87.97723264389938
halfselect_duty_max = 0.9820528961718082
halfselect_held1_mv = 797.9648166453554
snm0_mv = 413.6146775427484
snm1_mv = 130.4824832795795
leak_q1_pa = 0.013997050046787862
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.059987361299555786

[fault_snm1_mv]
tt = 180.848108175923
ss = 206.98422056191467
ff = 144.7008839439387
sf = 196.71513825637481
fs = 50.15431672739257
