# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 84
batch = 5
seed = 1
tier = 2
area_um2 = 6.851100000000001
width_nm = 5570
height_nm = 1230
deck = 0
place = 2
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 740
l1 = 290
l2 = 325
l3 = 215
l4 = 335
l5 = 195
w3 = 900
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 426.8131622187404
misses = 0
mean = 449.94203682435
sigma = 9.977436580615427

[screen.rows."hold_snm1@ss"]
worst = 228.95611224145617
misses = 0
mean = 248.48493064066238
sigma = 7.350770491970466

[screen.rows."read_held0@ss"]
worst = 799.9993902503375
misses = 0
mean = 799.9996188470483
sigma = 0.00010712361655278394

[screen.rows."read_held1@ss"]
worst = 799.7013862078755
misses = 0
mean = 799.7948761421094
sigma = 0.04450822975468058

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 16.852694883491896
sigma = 37.0707429967619

[screen.rows."write_t1@ss"]
worst = 0.7663298909558307
misses = 0
mean = 0.7229964948073354
sigma = 0.03024832450998263

[screen.rows."halfselect_held1@ss"]
worst = 799.7013862442233
misses = 0
mean = 799.7948761685166
sigma = 0.044508229535886956

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -200.0766148926403
misses = 4
mean = 319.00809322385504
sigma = 197.36342703309265

[violations]
hold_snm0 = -3.1205434905837306
hold_snm1 = -0.5712857708909885
read_held0 = -7.999953957789723
read_held1 = -7.976877225403489
write_t0 = -0.9841651027678037
write_t1 = -0.9841213689841115
halfselect_held1 = -7.976877225431913
halfselect_duty = -0.6195428845882411
write_read_16x2 = -2.9834805621258327

[nominal]

[nominal.tt]
write0_ns = 0.4328843734027785
write0_margin_mv = 420.5331015081052
write0_held_mv = 799.9996609886816
write1_ns = 0.644804447836151
write1_margin_mv = 424.3002207160682
write1_held_mv = 799.9062951633668
margin_mv = 420.5331015081052
read0_ns = 3.749864523915633
read_held0_mv = 799.9996609992897
read_q0_mv = 53.446480315477366
read_held1_mv = 799.9062951294387
read_q1_mv = 799.9999701147473
halfselect_qb_mv = 77.92277992277998
halfselect_duty_max = 0.9999173209071159
halfselect_held1_mv = 799.9062951449489
snm0_mv = 462.3926924122435
snm1_mv = 240.97311164924292
leak_q1_pa = 0.06656892918843749
peer_leak_pa = 0.030855960148068462
leak_ratio_q1 = 2.1574090992143247

[nominal.ss]
write0_ns = 0.6109206095132098
write0_margin_mv = 418.80176023643133
write0_held_mv = 799.9996034798704
write1_ns = 0.7360099290910256
write1_margin_mv = 423.35817715183674
write1_held_mv = 799.8176764887646
margin_mv = 418.80176023643133
read0_ns = 13.429337781140745
read_held0_mv = 799.9996034924898
read_q0_mv = 48.89569427147392
read_held1_mv = 799.8176764148736
read_q1_mv = 799.999956061633
halfselect_qb_mv = 77.45948064981502
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8176764383451
snm0_mv = 449.3477108520722
snm1_mv = 249.60167174598362
leak_q1_pa = 0.03784125790495807
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 5.739016048408313

[nominal.ff]
write0_ns = 0.3218321311466106
write0_margin_mv = 420.7531214103735
write0_held_mv = 799.9996761675646
write1_ns = 0.5953593855529533
write1_margin_mv = 411.34079522255985
write1_held_mv = 799.8329490683228
margin_mv = 411.34079522255985
read0_ns = 2.7309110863948547
read_held0_mv = 799.9996761775075
read_q0_mv = 57.96710137888512
read_held1_mv = 799.8329490473027
read_q1_mv = 799.9999773701453
halfselect_qb_mv = 78.86583904980398
halfselect_duty_max = 0.9988128896802664
halfselect_held1_mv = 799.8329490589756
snm0_mv = 459.4737796433266
snm1_mv = 213.08970434603523
leak_q1_pa = 0.12041171011667462
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.37896123997150116

[nominal.sf]
write0_ns = 0.26021311781755685
write0_margin_mv = 421.9570684841632
write0_held_mv = 799.9953956196169
write1_ns = 0.5768576784615789
write1_margin_mv = 423.2009603534218
write1_held_mv = 799.9777837848677
margin_mv = 421.9570684841632
read0_ns = 5.885249703148816
read_held0_mv = 799.9953957789722
read_q0_mv = 49.35845239568804
read_held1_mv = 799.9777833344649
read_q1_mv = 799.9995447589936
halfselect_qb_mv = 78.07573228107458
halfselect_duty_max = 0.9995315754786134
halfselect_held1_mv = 799.9777836124268
snm0_mv = 372.0543490583731
snm1_mv = 221.54458908499578
leak_q1_pa = 0.2612530417694936
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.4844696844798981

[nominal.fs]
write0_ns = 0.7917448616098142
write0_margin_mv = 413.89421924220295
write0_held_mv = 799.999973898027
write1_ns = 0.7939315507944258
write1_margin_mv = 398.3480562125833
write1_held_mv = 797.6877225419845
margin_mv = 398.3480562125833
read0_ns = 7.103912233636208
read_held0_mv = 799.9999738983927
read_q0_mv = 45.52814333631336
read_held1_mv = 797.6877225403489
read_q1_mv = 799.9999975900319
halfselect_qb_mv = 92.85515734265742
halfselect_duty_max = 0.9738542884588242
halfselect_held1_mv = 797.6877225431913
snm0_mv = 417.15847592960455
snm1_mv = 117.12857708909885
leak_q1_pa = 0.0270235223087667
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.11581553376404202

[fault_snm1_mv]
tt = 176.34144302894563
ss = 209.9992117443536
ff = 131.19058163366455
sf = 214.87531338396764
fs = 33.34905113958958
