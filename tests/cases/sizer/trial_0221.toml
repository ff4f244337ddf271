# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 221
batch = 13
seed = 1
tier = 2
area_um2 = 5.62065
width_nm = 5565
height_nm = 1010
deck = 3
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 530
l1 = 185
l2 = 230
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
worst = 449.0483616497633
misses = 0
mean = 464.4112787505739
sigma = 8.538812072103681

[screen.rows."hold_snm1@ss"]
worst = 211.21633036145786
misses = 0
mean = 227.61835777269118
sigma = 8.07537431460436

[screen.rows."read_held0@ss"]
worst = 799.9997683398295
misses = 0
mean = 799.9998488501018
sigma = 4.22560050438205e-05

[screen.rows."read_held1@ss"]
worst = 798.7373027462069
misses = 0
mean = 799.2911478731472
sigma = 0.21166643759208556

[screen.rows."write_t0@ss"]
worst = 0.5400724101250969
misses = 0
mean = 0.46009302967904353
sigma = 0.03858619322914649

[screen.rows."write_t1@ss"]
worst = 0.8378112314743618
misses = 0
mean = 0.7512083539751799
sigma = 0.03177075737894881

[screen.rows."halfselect_held1@ss"]
worst = 798.7373027959167
misses = 0
mean = 799.2911479267959
sigma = 0.21166643698900864

[screen.rows."halfselect_duty@ss"]
worst = 0.9940387476235628
misses = 0
mean = 0.996485702188996
sigma = 0.0010306028121652073
edge = 0.9933938937525004

[screen.rows."write_read_16x2@ss"]
worst = 416.74796218658486
misses = 0
mean = 417.00103265998786
sigma = 0.13336374286739622
read0_ns_mean = 3.5690577074454795
read0_ns_sigma = 1.3378861359745886
edge = 7.582716115369244

[violations]
hold_snm0 = -3.182093596403399
hold_snm1 = -0.3592982793453096
read_held0 = -7.99996413181325
read_held1 = -7.952838126695122
write_t0 = -0.9888559351310784
write_t1 = -0.9832050611896034
halfselect_held1 = -7.952838127676183
halfselect_duty = -0.35933064943551973
write_read_16x2 = -2.9375744551038383

[nominal]

[nominal.tt]
write0_ns = 0.30931625522437756
write0_margin_mv = 417.81460765822044
write0_held_mv = 799.9997999960834
write1_ns = 0.6307186421164914
write1_margin_mv = 428.9711993250797
write1_held_mv = 799.7603145821292
margin_mv = 417.81460765822044
read0_ns = 1.7624990628311394
read_held0_mv = 799.9998000083568
read_q0_mv = 73.76598826966432
read_held1_mv = 799.7603145727714
read_q1_mv = 799.9998708934855
halfselect_qb_mv = 92.40656619448298
halfselect_duty_max = 0.997971766628325
halfselect_held1_mv = 799.7603146673291
snm0_mv = 472.47608406050153
snm1_mv = 216.0612332857588
leak_q1_pa = 0.2574689593470847
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 8.345042309746704

[nominal.ss]
write0_ns = 0.4522504154690594
write0_margin_mv = 417.0263257727408
write0_held_mv = 799.9998603905485
write1_ns = 0.7478463572427216
write1_margin_mv = 429.1445115645036
write1_held_mv = 799.3106249552711
margin_mv = 417.0263257727408
read0_ns = 3.018369890115139
read_held0_mv = 799.9998603992531
read_q0_mv = 65.85888145961877
read_held1_mv = 799.3106243071961
read_q1_mv = 799.9999335927822
halfselect_qb_mv = 90.94740765280774
halfselect_duty_max = 0.9966703653335571
halfselect_held1_mv = 799.3106243574199
snm0_mv = 465.72611378605734
snm1_mv = 227.24008806581853
leak_q1_pa = 0.05113834702918929
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 7.757824964226385

[nominal.ff]
write0_ns = 0.21581329670795846
write0_margin_mv = 416.3271911921776
write0_held_mv = 799.9996935604587
write1_ns = 0.5677412887719413
write1_margin_mv = 408.96693022812104
write1_held_mv = 799.7802080930426
margin_mv = 408.96693022812104
read0_ns = 1.2099750512152383
read_held0_mv = 799.9996935810219
read_q0_mv = 83.13242347214941
read_held1_mv = 799.7802079738268
read_q1_mv = 799.9997211044903
halfselect_qb_mv = 96.58240107913676
halfselect_duty_max = 0.9976825313642621
halfselect_held1_mv = 799.7802081792352
snm0_mv = 477.0179256025822
snm1_mv = 197.92093022305716
leak_q1_pa = 1.349801997604927
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 4.248067342732744

[nominal.sf]
write0_ns = 0.1820720480246827
write0_margin_mv = 415.8189859577246
write0_held_mv = 799.9964131066072
write1_ns = 0.5445656371944096
write1_margin_mv = 428.6353230030533
write1_held_mv = 799.9550683431497
margin_mv = 415.8189859577246
read0_ns = 1.1056709352041025
read_held0_mv = 799.996413181325
read_q0_mv = 37.037132250108044
read_held1_mv = 799.9550664118699
read_q1_mv = 799.9956309968861
halfselect_qb_mv = 92.17524919731063
halfselect_duty_max = 0.9959580320864916
halfselect_held1_mv = 799.9550700578458
snm0_mv = 378.2093596403399
snm1_mv = 183.2290997135318
leak_q1_pa = 2.256366534586496
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.184202722234855

[nominal.fs]
write0_ns = 0.5572032434460858
write0_margin_mv = 413.6975473626528
write0_held_mv = 799.999988555449
write1_ns = 0.8397469405198308
write1_margin_mv = 393.75744551038383
write1_held_mv = 795.2838127824633
margin_mv = 393.75744551038383
read0_ns = 3.6874100508278076
read_held0_mv = 799.9999885559076
read_q0_mv = 67.1196554830479
read_held1_mv = 795.2838126695121
read_q1_mv = 799.9999951077409
halfselect_qb_mv = 144.38471283783792
halfselect_duty_max = 0.947833064943552
halfselect_held1_mv = 795.2838127676183
snm0_mv = 418.04982148365644
snm1_mv = 95.92982793453096
leak_q1_pa = 0.040763833281109996
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.17470215415497278

[fault_snm1_mv]
tt = 151.88410230968157
ss = 153.34532419146382
ff = 144.0937434194394
sf = 179.08794677081036
fs = 6.197826148950948e-07
