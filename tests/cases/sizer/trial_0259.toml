# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 259
batch = 16
seed = 1
tier = 2
area_um2 = 5.6056
width_nm = 5390
height_nm = 1040
deck = 0
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 215
l4 = 190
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
worst = 426.9173089024211
misses = 0
mean = 445.1896921889348
sigma = 9.134918862889272

[screen.rows."hold_snm1@ss"]
worst = 220.08876742082722
misses = 0
mean = 247.00846516832306
sigma = 9.729380519216853

[screen.rows."read_held0@ss"]
worst = 799.9996370871036
misses = 0
mean = 799.9997936807572
sigma = 6.344701636288081e-05

[screen.rows."read_held1@ss"]
worst = 799.1697044384495
misses = 0
mean = 799.475352521071
sigma = 0.1430371482733948

[screen.rows."write_t0@ss"]
worst = 0.7911085810165357
misses = 0
mean = 0.6300042920285202
sigma = 0.07339038000502957

[screen.rows."write_t1@ss"]
worst = 0.7866860217115459
misses = 0
mean = 0.7355474920536462
sigma = 0.025816359759337836

[screen.rows."halfselect_held1@ss"]
worst = 799.1697044671336
misses = 0
mean = 799.4753525387919
sigma = 0.14303714741426607

[screen.rows."halfselect_duty@ss"]
worst = 0.9997191792353988
misses = 0
mean = 0.9999800776131451
sigma = 6.860994823008545e-05
edge = 0.9997742477684548

[screen.rows."write_read_16x2@ss"]
worst = 373.9168757661905
misses = 0
mean = 415.41239060240076
sigma = 8.846981043149283
read0_ns_mean = 7.124814369008501
read0_ns_sigma = 4.7227993719352614
edge = 21.293212484814283

[violations]
hold_snm0 = -3.079297666767941
hold_snm1 = -0.5352400414075966
read_held0 = -7.999954325904714
read_held1 = -7.9666262348571415
write_t0 = -0.9823322440332711
write_t1 = -0.9837035898150307
halfselect_held1 = -7.966626234882052
halfselect_duty = -0.6089920801520343
write_read_16x2 = -2.970537951132568

[nominal]

[nominal.tt]
write0_ns = 0.4385113374492313
write0_margin_mv = 418.8458427728486
write0_held_mv = 799.9997196737866
write1_ns = 0.6294070849513247
write1_margin_mv = 424.7576031330509
write1_held_mv = 799.8260768525446
margin_mv = 418.8458427728486
read0_ns = 3.4128888481186124
read_held0_mv = 799.9997196820168
read_q0_mv = 50.38406043454439
read_held1_mv = 799.8260768030705
read_q1_mv = 799.9999854039047
halfselect_qb_mv = 91.80709484383972
halfselect_duty_max = 0.9997794684022665
halfselect_held1_mv = 799.8260768136912
snm0_mv = 443.65621613948565
snm1_mv = 238.6794871254195
leak_q1_pa = 0.02695781965711408
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8737033705338318

[nominal.ss]
write0_ns = 0.6118068534550982
write0_margin_mv = 417.2320873599074
write0_held_mv = 799.999781586149
write1_ns = 0.7274822861018322
write1_margin_mv = 423.96877745123385
write1_held_mv = 799.5506332801347
margin_mv = 417.2320873599074
read0_ns = 5.0978913202082765
read_held0_mv = 799.9997815943306
read_q0_mv = 49.404424751022084
read_held1_mv = 799.5506331747605
read_q1_mv = 799.9999768980542
halfselect_qb_mv = 89.30030257186088
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5506331890875
snm0_mv = 445.0140966178396
snm1_mv = 249.6854625622344
leak_q1_pa = 0.0178685191642991
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.7099447513812156

[nominal.ff]
write0_ns = 0.32865188306344706
write0_margin_mv = 418.8261668524176
write0_held_mv = 799.9996185011669
write1_ns = 0.5846557152910634
write1_margin_mv = 410.3181214758106
write1_held_mv = 799.8081929368801
margin_mv = 410.3181214758106
read0_ns = 2.420869445948952
read_held0_mv = 799.9996185111318
read_q0_mv = 51.069179440163396
read_held1_mv = 799.8081929458741
read_q1_mv = 799.9999898809656
halfselect_qb_mv = 95.77417193584866
halfselect_duty_max = 0.9990379270166159
halfselect_held1_mv = 799.8081929539907
snm0_mv = 437.5906416525987
snm1_mv = 217.15749843817025
leak_q1_pa = 0.04374994290456957
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.13768956874975474

[nominal.sf]
write0_ns = 0.2502736607457443
write0_margin_mv = 419.0594524348092
write0_held_mv = 799.9954324935242
write1_ns = 0.5575430672375035
write1_margin_mv = 423.970567883547
write1_held_mv = 799.9673111670135
margin_mv = 419.0594524348092
read0_ns = 1.8360781952363538
read_held0_mv = 799.9954325904714
read_q0_mv = 37.18614877619683
read_held1_mv = 799.967310906818
read_q1_mv = 799.9995703224835
halfselect_qb_mv = 91.9442623964388
halfselect_duty_max = 0.9990004925057292
halfselect_held1_mv = 799.9673112813255
snm0_mv = 367.9297666767941
snm1_mv = 221.7210297499759
leak_q1_pa = 0.14899821827729642
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27630346160929486

[nominal.fs]
write0_ns = 0.8833877983364449
write0_margin_mv = 411.91773342951524
write0_held_mv = 799.9999826788467
write1_ns = 0.814820509248463
write1_margin_mv = 397.0537951132568
write1_held_mv = 796.6626236708217
margin_mv = 397.0537951132568
read0_ns = 7.971407556218338
read_held0_mv = 799.9999826791814
read_q0_mv = 47.9391713524674
read_held1_mv = 796.6626234857141
read_q1_mv = 799.9999990419064
halfselect_qb_mv = 114.1810344827587
halfselect_duty_max = 0.9727992080152035
halfselect_held1_mv = 796.6626234882052
snm0_mv = 376.38553679517497
snm1_mv = 113.52400414075966
leak_q1_pa = 0.013188452066548173
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.056521941155697634

[fault_snm1_mv]
tt = 125.1706472270966
ss = 162.01435759108483
ff = 82.93624043310484
sf = 205.08850028426238
fs = 4.3035614106001094e-07
