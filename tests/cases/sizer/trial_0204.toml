# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 204
batch = 12
seed = 1
tier = 2
area_um2 = 6.3825
width_nm = 5750
height_nm = 1110
deck = 2
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 195
w3 = 790
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.1083514137266
misses = 0
mean = 466.8563661948484
sigma = 9.00649901020263

[screen.rows."hold_snm1@ss"]
worst = 206.473969515166
misses = 0
mean = 228.40014236398008
sigma = 8.783762349848294

[screen.rows."read_held0@ss"]
worst = 799.9997097353208
misses = 0
mean = 799.9998264573654
sigma = 4.9636824444490715e-05

[screen.rows."read_held1@ss"]
worst = 799.3597823886383
misses = 0
mean = 799.5804612042352
sigma = 0.1038030507991742

[screen.rows."write_t0@ss"]
worst = 0.8529409384093167
misses = 0
mean = 0.6671318224836317
sigma = 0.08501565727777739

[screen.rows."write_t1@ss"]
worst = 0.7921766839651809
misses = 0
mean = 0.7451060439282724
sigma = 0.023020268026992863

[screen.rows."halfselect_held1@ss"]
worst = 799.359782449761
misses = 0
mean = 799.580461240707
sigma = 0.10380304978126331

[screen.rows."halfselect_duty@ss"]
worst = 0.9973372779786587
misses = 0
mean = 0.9987025745601082
sigma = 0.0005351093050356967
edge = 0.9970972466450012

[screen.rows."write_read_16x2@ss"]
worst = 391.9372815735472
misses = 0
mean = 416.4930513333942
sigma = 5.243288241397626
read0_ns_mean = 7.441059964440524
read0_ns_sigma = 4.552590980941291
edge = 21.0988329072644

[violations]
hold_snm0 = -3.3119840245682117
hold_snm1 = -0.4226258739370871
read_held0 = -7.999974891077461
read_held1 = -7.96629035079561
write_t0 = -0.9815217320054667
write_t1 = -0.9834991976654434
halfselect_held1 = -7.966290350880264
halfselect_duty = -0.4643333302289243
write_read_16x2 = -2.972547342499867

[nominal]

[nominal.tt]
write0_ns = 0.47021662488865523
write0_margin_mv = 419.2796005592519
write0_held_mv = 799.9998209873174
write1_ns = 0.6413126005908651
write1_margin_mv = 426.39280961539816
write1_held_mv = 799.824402195417
margin_mv = 419.2796005592519
read0_ns = 3.5705885195574467
read_held0_mv = 799.9998209924221
read_q0_mv = 50.45799452343476
read_held1_mv = 799.8244020609985
read_q1_mv = 799.9999694982566
halfselect_qb_mv = 81.67017900215824
halfselect_duty_max = 0.9989058328792453
halfselect_held1_mv = 799.8244020808545
snm0_mv = 478.6740050741999
snm1_mv = 218.44879045863468
leak_q1_pa = 0.027013547648779834
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 0.8755218216318785

[nominal.ss]
write0_ns = 0.6469277272661014
write0_margin_mv = 417.57765784482064
write0_held_mv = 799.9998171299026
write1_ns = 0.7384571016721111
write1_margin_mv = 425.66257168697507
write1_held_mv = 799.6344031684669
margin_mv = 417.57765784482064
read0_ns = 5.482925750729905
read_held0_mv = 799.9998171361511
read_q0_mv = 49.61355491155794
read_held1_mv = 799.6344025248014
read_q1_mv = 799.999952963489
halfselect_qb_mv = 81.21418312387797
halfselect_duty_max = 0.9986144779250026
halfselect_held1_mv = 799.6344025546139
snm0_mv = 466.10042767598884
snm1_mv = 230.25491784600695
leak_q1_pa = 0.01785073824867034
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.7072480926072084

[nominal.ff]
write0_ns = 0.3520144199520647
write0_margin_mv = 419.3717258536223
write0_held_mv = 799.9998108107824
write1_ns = 0.5955357831204537
write1_margin_mv = 411.1432045739663
write1_held_mv = 799.7770161609253
margin_mv = 411.1432045739663
read0_ns = 2.5272231254377004
read_held0_mv = 799.9998108155306
read_q0_mv = 51.11988944076651
read_held1_mv = 799.7770161149913
read_q1_mv = 799.9999780691519
halfselect_qb_mv = 83.29841565879212
halfselect_duty_max = 0.9978168411180377
halfselect_held1_mv = 799.7770161299957
snm0_mv = 483.39213301553076
snm1_mv = 194.20174921201473
leak_q1_pa = 0.04422504029655272
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13918559990827967

[nominal.sf]
write0_ns = 0.2648625389263106
write0_margin_mv = 419.40200291205906
write0_held_mv = 799.9974890447808
write1_ns = 0.5754413089412935
write1_margin_mv = 425.6399393516414
write1_held_mv = 799.9624865887552
margin_mv = 419.40200291205906
read0_ns = 2.0375290903328676
read_held0_mv = 799.9974891077461
read_q0_mv = 41.315199161670336
read_held1_mv = 799.9624861271253
read_q1_mv = 799.9992575115762
halfselect_qb_mv = 81.55345651164339
halfselect_duty_max = 0.9984427019953728
halfselect_held1_mv = 799.9624867452623
snm0_mv = 391.19840245682116
snm1_mv = 196.44920997052768
leak_q1_pa = 0.149030744342471
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2763623890959413

[nominal.fs]
write0_ns = 0.9239133997266631
write0_margin_mv = 412.55116253636197
write0_held_mv = 799.9999872215046
write1_ns = 0.8250401167278341
write1_margin_mv = 397.2547342499867
write1_held_mv = 796.6290326281446
margin_mv = 397.2547342499867
read0_ns = 8.33461680194877
read_held0_mv = 799.9999872217426
read_q0_mv = 47.95025832853451
read_held1_mv = 796.629035079561
read_q1_mv = 799.9999978010716
halfselect_qb_mv = 111.5059963099632
halfselect_duty_max = 0.9583333330228925
halfselect_held1_mv = 796.6290350880264
snm0_mv = 434.8588287803984
snm1_mv = 102.26258739370871
leak_q1_pa = 0.014243163939942072
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.061042362107548306

[fault_snm1_mv]
tt = 150.86087250164405
ss = 185.05880361283252
ff = 107.38624885359827
sf = 189.22302029702732
fs = 12.274931102363363
