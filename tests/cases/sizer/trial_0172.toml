# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 172
batch = 10
seed = 1
tier = 2
area_um2 = 6.40215
width_nm = 5205
height_nm = 1230
deck = 2
place = 2

[point]
left_type = "nfet_01v8"
w_left = 800
l1 = 280
l2 = 325
l3 = 215
l4 = 335
l5 = 180
w3 = 445
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 435.5544882012241
misses = 0
mean = 456.77343700500995
sigma = 8.872117591019085

[screen.rows."hold_snm1@ss"]
worst = 225.80488375033028
misses = 0
mean = 249.56689227179186
sigma = 8.682596014647189

[screen.rows."read_held0@ss"]
worst = 799.9994499167226
misses = 0
mean = 799.999655676924
sigma = 9.519728986893126e-05

[screen.rows."read_held1@ss"]
worst = 799.7348877025032
misses = 0
mean = 799.8178719606153
sigma = 0.03824771117379779

[screen.rows."write_t0@ss"]
worst = 0.6565594828687331
misses = 0
mean = 0.5627895109407873
sigma = 0.04568953546812823

[screen.rows."write_t1@ss"]
worst = 0.742548287973321
misses = 0
mean = 0.7121343224001043
sigma = 0.0203802170880429

[screen.rows."halfselect_held1@ss"]
worst = 799.7348877364551
misses = 0
mean = 799.817871985632
sigma = 0.038247710337860584

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = 128.71265335454927
misses = 0
mean = 404.18699366658257
sigma = 59.38741933782751
read0_ns_mean = 8.135780927878498
read0_ns_sigma = 7.987823759379445
edge = 32.099252206016835

[violations]
hold_snm0 = -3.2679430465932118
hold_snm1 = -0.3206388640180006
read_held0 = -7.99995870662877
read_held1 = -7.964436316151318
write_t0 = -0.9860839423636947
write_t1 = -0.9849284888130921
halfselect_held1 = -7.964436316311923
halfselect_duty = -0.3234552377313371
write_read_16x2 = -2.9895556937997467

[nominal]

[nominal.tt]
write0_ns = 0.3958980004980699
write0_margin_mv = 419.7700200834001
write0_held_mv = 799.9997015308808
write1_ns = 0.6286860022251943
write1_margin_mv = 421.0505999974156
write1_held_mv = 799.9054598733882
margin_mv = 419.7700200834001
read0_ns = 3.59994331134142
read_held0_mv = 799.9997015393409
read_q0_mv = 52.41875151656336
read_held1_mv = 799.9054598392792
read_q1_mv = 799.9999679401448
halfselect_qb_mv = 78.05882149366685
halfselect_duty_max = 0.999925528652966
halfselect_held1_mv = 799.9054598560668
snm0_mv = 462.3818849634299
snm1_mv = 230.31689264204164
leak_q1_pa = 0.05537193967231069
peer_leak_pa = 0.030854333844809734
leak_ratio_q1 = 1.7946243775937256

[nominal.ss]
write0_ns = 0.5584779912594975
write0_margin_mv = 418.1129971969976
write0_held_mv = 799.9996424791599
write1_ns = 0.7087229186861492
write1_margin_mv = 419.9735703900305
write1_held_mv = 799.8374299525851
margin_mv = 418.1129971969976
read0_ns = 4.675361064042363
read_held0_mv = 799.999642489045
read_q0_mv = 47.63604692827081
read_held1_mv = 799.8374299059722
read_q1_mv = 799.9999532577842
halfselect_qb_mv = 77.43875042871848
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.837429929966
snm0_mv = 457.04677350344593
snm1_mv = 251.09956464772975
leak_q1_pa = 0.03292570209534329
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 4.9936035517553234

[nominal.ff]
write0_ns = 0.2727075054613959
write0_margin_mv = 419.9303693473387
write0_held_mv = 799.9997160268414
write1_ns = 0.583280709821409
write1_margin_mv = 410.5209574370651
write1_held_mv = 799.7939215234561
margin_mv = 410.5209574370651
read0_ns = 2.6623846916639735
read_held0_mv = 799.999716034435
read_q0_mv = 56.78521789416786
read_held1_mv = 799.7939214941322
read_q1_mv = 799.9999765913858
halfselect_qb_mv = 79.38694576476513
halfselect_duty_max = 0.9978821594268084
halfselect_held1_mv = 799.7939215060237
snm0_mv = 453.75591684719535
snm1_mv = 194.16103202802339
leak_q1_pa = 0.09795354631580988
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.30828062599124834

[nominal.sf]
write0_ns = 0.2327790354451782
write0_margin_mv = 420.6854130733245
write0_held_mv = 799.9958705761728
write1_ns = 0.5679014318720874
write1_margin_mv = 419.78477812239646
write1_held_mv = 799.9795839573621
margin_mv = 419.78477812239646
read0_ns = 2.3300825312449547
read_held0_mv = 799.995870662877
read_q0_mv = 40.01460757246419
read_held1_mv = 799.9795832756446
read_q1_mv = 799.9993928594632
halfselect_qb_mv = 78.17954693860544
halfselect_duty_max = 0.9995824955403805
halfselect_held1_mv = 799.9795836248773
snm0_mv = 386.7943046593212
snm1_mv = 221.78024424804485
leak_q1_pa = 0.2091579947433031
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.3878621942015151

[nominal.fs]
write0_ns = 0.6958028818152648
write0_margin_mv = 413.1733260393191
write0_held_mv = 799.9999759454281
write1_ns = 0.7535755593453928
write1_margin_mv = 398.9555693799747
write1_held_mv = 796.4436316277905
margin_mv = 398.9555693799747
read0_ns = 6.840435330475373
read_held0_mv = 799.9999759457738
read_q0_mv = 45.496915039521305
read_held1_mv = 796.4436316151317
read_q1_mv = 799.9999975108677
halfselect_qb_mv = 124.98800714467986
halfselect_duty_max = 0.9442455237731338
halfselect_held1_mv = 796.4436316311924
snm0_mv = 396.86860699823984
snm1_mv = 92.06388640180006
leak_q1_pa = 0.033571452909275656
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.14387819964760198

[fault_snm1_mv]
tt = 154.4844787650591
ss = 198.41129391654042
ff = 105.48438652456879
sf = 212.57349753688652
fs = 5.881120461469679
