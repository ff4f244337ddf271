# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 300
batch = 18
seed = 1
tier = 2
area_um2 = 5.1611
width_nm = 5110
height_nm = 1010
deck = 3
place = 0

[point]
left_type = "nfet_01v8"
w_left = 535
l1 = 185
l2 = 250
l3 = 200
l4 = 160
l5 = 200
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 430.1108779012987
misses = 0
mean = 448.719129760864
sigma = 11.264351822047795

[screen.rows."hold_snm1@ss"]
worst = 201.40124055391877
misses = 0
mean = 233.2596634553699
sigma = 11.629820291918419

[screen.rows."read_held0@ss"]
worst = 799.9996931718061
misses = 0
mean = 799.9998445763956
sigma = 5.54400902002343e-05

[screen.rows."read_held1@ss"]
worst = 798.3041100730386
misses = 0
mean = 799.020194810122
sigma = 0.3264315940189249

[screen.rows."write_t0@ss"]
worst = 0.8540181071248867
misses = 0
mean = 0.6343533269300385
sigma = 0.09793180954941566

[screen.rows."write_t1@ss"]
worst = 0.9007033317755742
misses = 0
mean = 0.8127938926814764
sigma = 0.05056680005205264

[screen.rows."halfselect_held1@ss"]
worst = 798.3041101265902
misses = 0
mean = 799.0201946348557
sigma = 0.32643198758081815

[screen.rows."halfselect_duty@ss"]
worst = 0.9921686742454767
misses = 0
mean = 0.9974110586723933
sigma = 0.001617317610749483
edge = 0.9925591058401448

[screen.rows."write_read_16x2@ss"]
worst = 415.79760165724974
misses = 0
mean = 416.7352196890119
sigma = 0.4528952092584953
read0_ns_mean = 6.618144437722825
read0_ns_sigma = 2.5180123413375726
edge = 14.172181461735544

[violations]
hold_snm0 = -3.021253606401093
hold_snm1 = -0.38302673122435393
read_held0 = -7.999941596256143
read_held1 = -7.947537496891685
write_t0 = -0.9828194816654178
write_t1 = -0.9822553563787924
halfselect_held1 = -7.9475374973388515
halfselect_duty = -0.42122987745702223
write_read_16x2 = -2.9519464044315997

[nominal]

[nominal.tt]
write0_ns = 0.4101112980599364
write0_margin_mv = 418.3127843341893
write0_held_mv = 799.999719731533
write1_ns = 0.6348641545979063
write1_margin_mv = 426.7318473371797
write1_held_mv = 799.761604628641
margin_mv = 418.3127843341893
read0_ns = 3.2157776002722045
read_held0_mv = 799.9997197445953
read_q0_mv = 63.581792054093256
read_held1_mv = 799.7616046445997
read_q1_mv = 799.9999622293044
halfselect_qb_mv = 102.64253686996928
halfselect_duty_max = 0.9986721547320485
halfselect_held1_mv = 799.7616046777434
snm0_mv = 446.498116042976
snm1_mv = 228.27570403521315
leak_q1_pa = 0.06999633620115298
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 2.2686142736664556

[nominal.ss]
write0_ns = 0.6073240091463301
write0_margin_mv = 416.74436708809435
write0_held_mv = 799.9998342465074
write1_ns = 0.7863886669909022
write1_margin_mv = 426.3936988629091
write1_held_mv = 799.1968155838694
margin_mv = 416.74436708809435
read0_ns = 5.506218942619441
read_held0_mv = 799.9998342546609
read_q0_mv = 60.121047917203924
read_held1_mv = 799.1968160390163
read_q1_mv = 799.999975359023
halfselect_qb_mv = 100.10831819099543
halfselect_duty_max = 0.9983183853328228
halfselect_held1_mv = 799.1968154241086
snm0_mv = 448.56728439511903
snm1_mv = 237.22386046708098
leak_q1_pa = 0.01646623310062659
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.4979308212607205

[nominal.ff]
write0_ns = 0.2688812279374826
write0_margin_mv = 417.8521408411437
write0_held_mv = 799.9993914029079
write1_ns = 0.565748242780856
write1_margin_mv = 409.4074793441856
write1_held_mv = 799.8151162726693
margin_mv = 409.4074793441856
read0_ns = 2.086312318497093
read_held0_mv = 799.9993914306483
read_q0_mv = 68.01983653433047
read_held1_mv = 799.8151162380788
read_q1_mv = 799.9999085831729
halfselect_qb_mv = 108.88173517651657
halfselect_duty_max = 0.9987472780048847
halfselect_held1_mv = 799.8151163175093
snm0_mv = 440.9907699683146
snm1_mv = 215.766404991032
leak_q1_pa = 0.4583349998548279
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 1.4424697683435759

[nominal.sf]
write0_ns = 0.22712820284181312
write0_margin_mv = 417.85310870772827
write0_held_mv = 799.9941594348119
write1_ns = 0.5484491380449725
write1_margin_mv = 426.1156363723055
write1_held_mv = 799.9638315072638
margin_mv = 417.85310870772827
read0_ns = 1.5688143390057405
read_held0_mv = 799.9941596256143
read_q0_mv = 46.22050224097516
read_held1_mv = 799.9638310189982
read_q1_mv = 799.9985822249862
halfselect_qb_mv = 102.57707964049996
halfselect_duty_max = 0.9974290765821934
halfselect_held1_mv = 799.9638324369403
snm0_mv = 362.1253606401093
snm1_mv = 208.07247467049984
leak_q1_pa = 0.5656484571485388
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 1.0489429240907435

[nominal.fs]
write0_ns = 0.859025916729113
write0_margin_mv = 410.248144844475
write0_held_mv = 799.9999859569491
write1_ns = 0.8872321810603836
write1_margin_mv = 395.19464044316
write1_held_mv = 794.7537499618917
margin_mv = 395.19464044316
read0_ns = 8.771646604523994
read_held0_mv = 799.9999859573943
read_q0_mv = 61.30760214656977
read_held1_mv = 794.7537496891684
read_q1_mv = 799.9999983808432
halfselect_qb_mv = 155.7500000000001
halfselect_duty_max = 0.9540229877457023
halfselect_held1_mv = 794.7537497338851
snm0_mv = 376.57327804271404
snm1_mv = 98.3026731224354
leak_q1_pa = 0.017833201278530386
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07642829462407161

[fault_snm1_mv]
tt = 130.05434954276978
ss = 105.17713773929934
ff = 104.19221862124053
sf = 198.49938541639162
fs = 4.6520371514351384e-07
