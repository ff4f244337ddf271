# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer extract tests/cases/sizer/trial_0319.toml --jobs 8 --folder build/sizer)
trial = 319
batch = 19
seed = 1
tier = 2
area_um2 = 5.125500000000001
width_nm = 5025
height_nm = 1020
deck = 3
place = 1
refused = "tier 3: write_t0@ss: 1 of 240 copies miss; write_read_16x2@ss: 1 of 240 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 535
l1 = 185
l2 = 260
l3 = 200
l4 = 160
l5 = 200
w3 = 470
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 427.25818381546117
misses = 0
mean = 445.8229697777036
sigma = 11.64582600016497

[screen.rows."hold_snm1@ss"]
worst = 203.57878499911308
misses = 0
mean = 236.3236163458235
sigma = 11.88750939544306

[screen.rows."read_held0@ss"]
worst = 799.9996935346203
misses = 0
mean = 799.9998447368138
sigma = 5.541804372924246e-05

[screen.rows."read_held1@ss"]
worst = 798.3041219025237
misses = 0
mean = 799.0202023932401
sigma = 0.3264318294220802

[screen.rows."write_t0@ss"]
worst = 0.832492273306574
misses = 0
mean = 0.6276849995256184
sigma = 0.0917293592505786

[screen.rows."write_t1@ss"]
worst = 0.8947350507588254
misses = 0
mean = 0.8051228211364508
sigma = 0.05029593291519882

[screen.rows."halfselect_held1@ss"]
worst = 798.304121943967
misses = 0
mean = 799.0202022109385
sigma = 0.32643222298447655

[screen.rows."halfselect_duty@ss"]
worst = 0.9936854187399149
misses = 0
mean = 0.9975724797695875
sigma = 0.001285098060578186
edge = 0.9937171855878529

[screen.rows."write_read_16x2@ss"]
worst = 415.8001250006069
misses = 0
mean = 416.7610356471121
sigma = 0.4619180205432759
read0_ns_mean = 6.406082046065159
read0_ns_sigma = 2.1864217426669064
edge = 12.965347274065877

[violations]
hold_snm0 = -3.0212471504730614
hold_snm1 = -0.38903507307141566
read_held0 = -7.999941598878122
read_held1 = -7.9475374980799165
write_t0 = -0.9830757486226998
write_t1 = -0.982426206475933
halfselect_held1 = -7.94753749844349
halfselect_duty = -0.4390524299293752
write_read_16x2 = -2.9540934033231703

[nominal]

[nominal.tt]
write0_ns = 0.4068487258992768
write0_margin_mv = 418.3124981016645
write0_held_mv = 799.9997197441336
write1_ns = 0.6324245032902809
write1_margin_mv = 426.0932510836707
write1_held_mv = 799.7616074610527
margin_mv = 418.3124981016645
read0_ns = 3.2276683752840825
read_held0_mv = 799.9997197568584
read_q0_mv = 62.987497260268654
read_held1_mv = 799.7616074964088
read_q1_mv = 799.9999650846538
halfselect_qb_mv = 102.63189980048777
halfselect_duty_max = 0.9988057324662805
halfselect_held1_mv = 799.7616075268107
snm0_mv = 443.9746848106699
snm1_mv = 229.64433626375484
leak_q1_pa = 0.07000063906017792
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 2.268634153339339

[nominal.ss]
write0_ns = 0.603647252154385
write0_margin_mv = 416.76942972636135
write0_held_mv = 799.9998343616317
write1_ns = 0.7754623398757019
write1_margin_mv = 425.68291255679446
write1_held_mv = 799.1968217648698
margin_mv = 416.76942972636135
read0_ns = 5.468100475334168
read_held0_mv = 799.999834370162
read_q0_mv = 59.291315467308884
read_held1_mv = 799.1968214695722
read_q1_mv = 799.9999807952411
halfselect_qb_mv = 100.10831819099543
halfselect_duty_max = 0.9983677910640836
halfselect_held1_mv = 799.1968208498383
snm0_mv = 445.84198283867096
snm1_mv = 240.41329028765048
leak_q1_pa = 0.016470555040969864
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 2.4987508519698487

[nominal.ff]
write0_ns = 0.26709916303993175
write0_margin_mv = 417.84737987640545
write0_held_mv = 799.9993916783037
write1_ns = 0.5640197268249949
write1_margin_mv = 409.38257761605314
write1_held_mv = 799.8151128793022
margin_mv = 409.38257761605314
read0_ns = 2.1070190829773736
read_held0_mv = 799.9993917049882
read_q0_mv = 66.76072260153693
read_held1_mv = 799.8151128416766
read_q1_mv = 799.9999051890057
halfselect_qb_mv = 108.88173517651657
halfselect_duty_max = 0.9987441310659051
halfselect_held1_mv = 799.8151129222891
snm0_mv = 439.122428853218
snm1_mv = 216.08782087578336
leak_q1_pa = 0.4583389241329273
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 1.4424899941070182

[nominal.sf]
write0_ns = 0.22610401620351261
write0_margin_mv = 417.92792542397456
write0_held_mv = 799.9941597097026
write1_ns = 0.5465591618937822
write1_margin_mv = 425.38075632583826
write1_held_mv = 799.9638166577108
margin_mv = 417.92792542397456
read0_ns = 1.5440037948798846
read_held0_mv = 799.9941598878122
read_q0_mv = 44.795503867232114
read_held1_mv = 799.9638161439384
read_q1_mv = 799.9985673554496
halfselect_qb_mv = 102.57707964049996
halfselect_duty_max = 0.997536632232368
halfselect_held1_mv = 799.963817563821
snm0_mv = 362.12471504730615
snm1_mv = 209.27279806228157
leak_q1_pa = 0.5656459007426189
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 1.048932911133603

[nominal.fs]
write0_ns = 0.8462125688650151
write0_margin_mv = 410.21148497658777
write0_held_mv = 799.9999857815906
write1_ns = 0.8786896762033507
write1_margin_mv = 395.409340332317
write1_held_mv = 794.7537499397307
margin_mv = 395.409340332317
read0_ns = 8.718472777809396
read_held0_mv = 799.9999857820585
read_q0_mv = 61.63737755804251
read_held1_mv = 794.7537498079917
read_q1_mv = 799.9999985245581
halfselect_qb_mv = 155.9166666666668
halfselect_duty_max = 0.9558052429929376
halfselect_held1_mv = 794.7537498443489
snm0_mv = 368.81481792938393
snm1_mv = 98.90350730714157
leak_q1_pa = 0.01784074609394332
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.076460700726033

[fault_snm1_mv]
tt = 130.60371236480455
ss = 106.9157311384633
ff = 104.33129051624869
sf = 199.6455051963158
fs = 4.6515849648070376e-07

[tier3]
copies = 240
seed = 1001
passed = false
corners = ["ss"]
reasons = ["write_t0@ss: 1 of 240 copies miss", "write_read_16x2@ss: 1 of 240 copies miss"]

[tier3.rows]

[tier3.rows."hold_snm0@ss"]
worst = 411.6934596879827
misses = 0
mean = 443.6223028488819
sigma = 12.68538173958195

[tier3.rows."hold_snm1@ss"]
worst = 207.1145457368867
misses = 0
mean = 239.66774104064703
sigma = 12.99805193486737

[tier3.rows."read_held0@ss"]
worst = 799.9994376908882
misses = 0
mean = 799.9998181263027
sigma = 7.07608377037627e-05

[tier3.rows."read_held1@ss"]
worst = 797.3399536560412
misses = 0
mean = 799.1585804338488
sigma = 0.3072318535480788

[tier3.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 1.0449739486943679
sigma = 6.285461139540959
missed = [9]

[tier3.rows."write_t1@ss"]
worst = 1.0002391811638631
misses = 0
mean = 0.7870375640560535
sigma = 0.04724578204716092

[tier3.rows."halfselect_held1@ss"]
worst = 797.3399536643312
misses = 0
mean = 799.158580436269
sigma = 0.307231864483356

[tier3.rows."halfselect_duty@ss"]
worst = 0.9928571423515677
misses = 0
mean = 0.9979324345826172
sigma = 0.0009949807952162094
edge = 0.9949474921969685

[tier3.rows."write_read_16x2@ss"]
worst = -39.86450761676053
misses = 1
mean = 414.80808927186
sigma = 29.474628252046323
missed = [9]

[tier3.rows."hold_snm0_mc@ss"]
value = 0.028595004484937212

[tier3.rows."hold_snm0_mc_mean@ss"]
value = 443.6223028488819

[tier3.rows."hold_snm1_mc@ss"]
value = 0.05423363143671026

[tier3.rows."hold_snm1_mc_mean@ss"]
value = 239.66774104064703

[tier3_second_seed]
copies = 240
seed = 5001
passed = false
corners = ["ss"]
reasons = ["write_t0@ss: 1 of 240 copies miss", "write_read_16x2@ss: 1 of 240 copies miss"]

[tier3_second_seed.rows]

[tier3_second_seed.rows."hold_snm0@ss"]
worst = 411.02320691297683
misses = 0
mean = 444.7206800617467
sigma = 12.983312659855091

[tier3_second_seed.rows."hold_snm1@ss"]
worst = 202.67371417513547
misses = 0
mean = 239.10639151899855
sigma = 13.223170062793063

[tier3_second_seed.rows."read_held0@ss"]
worst = 799.9994701327532
misses = 0
mean = 799.9998190246575
sigma = 7.157674530861519e-05

[tier3_second_seed.rows."read_held1@ss"]
worst = 796.9794610961555
misses = 0
mean = 799.1595781515932
sigma = 0.3137893840812478

[tier3_second_seed.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 1.0358017421383905
sigma = 6.286007149069716
missed = [19]

[tier3_second_seed.rows."write_t1@ss"]
worst = 0.9991126442500757
misses = 0
mean = 0.7855757199639262
sigma = 0.0466655933536209

[tier3_second_seed.rows."halfselect_held1@ss"]
worst = 796.9794611031167
misses = 0
mean = 799.1595781567975
sigma = 0.31378939728679994

[tier3_second_seed.rows."halfselect_duty@ss"]
worst = 0.9928728062659502
misses = 0
mean = 0.9978780668500501
sigma = 0.0010530481232489505
edge = 0.9947189224803032

[tier3_second_seed.rows."write_read_16x2@ss"]
worst = 23.333705878040455
misses = 1
mean = 414.4816519938468
sigma = 27.08557049092472
missed = [19]

[tier3_second_seed.rows."hold_snm0_mc@ss"]
value = 0.02919430834215409

[tier3_second_seed.rows."hold_snm0_mc_mean@ss"]
value = 444.7206800617467

[tier3_second_seed.rows."hold_snm1_mc@ss"]
value = 0.05530245335053035

[tier3_second_seed.rows."hold_snm1_mc_mean@ss"]
value = 239.10639151899855

[tier4]
passed = true
write_recovery_ns = 5.0

[tier4.write_read_margin_mv]
tt = 420.85
ss = 419.92
ff = 415.92
sf = 421.24
fs = 402.39

[tier4.extracted]

[tier4.extracted.tt]
snm0_mv = 444.65
snm1_mv = 228.84
snm0_search_mv = 444.65
snm1_search_mv = 228.83
snm_gap_mv = 0.011151
read_held0_mv = 800.0
read_bump_mv = 63.777
read_held1_mv = 799.76
write0_ns = 0.27248
write1_ns = 0.14687
halfselect_held1_mv = 799.76
halfselect_qb_mv = 101.6
halfselect_duty_max = 0.99909
leak_q0_pa = 0.89292
leak_q1_pa = 0.069348
peer_snm0_mv = 345.02
peer_snm1_mv = 345.02
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 0.58564
peer_write1_ns = 0.57927
peer_leak_pa = 0.030356
leak_ratio_q1 = 2.2845
area_5t_um2 = 5.1255
area_6t_um2 = 3.7536
area_ratio = 1.3655

[tier4.extracted.ss]
snm0_mv = 453.92
snm1_mv = 224.12
snm0_search_mv = 453.92
snm1_search_mv = 224.1
snm_gap_mv = 0.009619
read_held0_mv = 800.0
read_bump_mv = 60.099
read_held1_mv = 798.44
write0_ns = 0.44522
write1_ns = 0.27069
halfselect_held1_mv = 798.44
halfselect_qb_mv = 102.22
halfselect_duty_max = 0.9985
leak_q0_pa = 0.15119
leak_q1_pa = 0.016052
peer_snm0_mv = 347.93
peer_snm1_mv = 347.93
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 1.7701
peer_write1_ns = 1.7503
peer_leak_pa = 0.0062001
leak_ratio_q1 = 2.589
area_5t_um2 = 5.1255
area_6t_um2 = 3.7536
area_ratio = 1.3655

[tier4.extracted.ff]
snm0_mv = 436.88
snm1_mv = 226.62
snm0_search_mv = 436.88
snm1_search_mv = 226.61
snm_gap_mv = 0.010766
read_held0_mv = 800.0
read_bump_mv = 67.592
read_held1_mv = 799.94
write0_ns = 0.18425
write1_ns = 0.095791
halfselect_held1_mv = 799.94
halfselect_qb_mv = 105.0
halfselect_duty_max = 0.99911
leak_q0_pa = 5.5647
leak_q1_pa = 0.45625
peer_snm0_mv = 341.74
peer_snm1_mv = 341.74
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 0.28073
peer_write1_ns = 0.2788
peer_leak_pa = 0.31733
leak_ratio_q1 = 1.4378
area_5t_um2 = 5.1255
area_6t_um2 = 3.7536
area_ratio = 1.3655

[tier4.extracted.sf]
snm0_mv = 345.9
snm1_mv = 210.23
snm0_search_mv = 345.9
snm1_search_mv = 210.21
snm_gap_mv = 0.024511
read_held0_mv = 799.99
read_bump_mv = 70.654
read_held1_mv = 799.98
write0_ns = 0.15513
write1_ns = 0.090189
halfselect_held1_mv = 799.98
halfselect_qb_mv = 101.76
halfselect_duty_max = 0.99775
leak_q0_pa = 8.5827
leak_q1_pa = 0.56479
peer_snm0_mv = 236.29
peer_snm1_mv = 236.29
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 0.18075
peer_write1_ns = 0.17643
peer_leak_pa = 0.53875
leak_ratio_q1 = 1.0483
area_5t_um2 = 5.1255
area_6t_um2 = 3.7536
area_ratio = 1.3655

[tier4.extracted.fs]
snm0_mv = 369.61
snm1_mv = 80.961
snm0_search_mv = 369.61
snm1_search_mv = 80.957
snm_gap_mv = 0.0045177
read_held0_mv = 800.0
read_bump_mv = 61.828
read_held1_mv = 792.31
write0_ns = 0.60017
write1_ns = 0.35772
halfselect_held1_mv = 792.31
halfselect_qb_mv = 280.2
halfselect_duty_max = 0.92572
leak_q0_pa = 0.11062
leak_q1_pa = 0.017754
peer_snm0_mv = 271.81
peer_snm1_mv = 271.81
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 11.893
peer_write1_ns = 11.87
peer_leak_pa = 0.23289
leak_ratio_q1 = 0.076234
area_5t_um2 = 5.1255
area_6t_um2 = 3.7536
area_ratio = 1.3655

[tier4.guard_band]

[tier4.guard_band.snm0_mv]
tt = 0.6753151893300924
ss = 8.078017161329058
ff = -2.24242885321803
sf = -16.224715047306177
fs = 0.7951820706160788

[tier4.guard_band.snm1_mv]
tt = -0.8043362637548341
ss = -16.29329028765048
ff = 10.53217912421664
sf = 0.9572019377184233
fs = -17.942507307141568

[tier4.guard_band.write0_ns]
tt = -0.1343687258992768
ss = -0.15842725215438497
ff = -0.08284916303993176
sf = -0.07097401620351262
fs = -0.24604256886501508

[tier4.guard_band.write1_ns]
tt = -0.4855545032902809
ss = -0.5047723398757019
ff = -0.4682287268249949
sf = -0.45637016189378216
fs = -0.5209696762033507

[tier4.guard_band.halfselect_duty_max]
tt = 0.00028426753371957325
ss = 0.00013220893591647798
ff = 0.00036586893409495946
sf = 0.00021336776763203336
fs = -0.030085242992937578

[tier4.guard_band.leak_ratio_q1]
tt = 0.01586584666066093
ss = 0.09024914803015127
ff = -0.004689994107018203
sf = -0.0006329111336029758
fs = -0.00022670072603300784
