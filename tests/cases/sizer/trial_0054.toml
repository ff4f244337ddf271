# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 54
batch = 3
seed = 1
tier = 2
area_um2 = 7.4028
width_nm = 5970
height_nm = 1240
deck = 1
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 335
l3 = 340
l4 = 285
l5 = 195
w3 = 900
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 448.3752444596497
misses = 0
mean = 470.0793599430977
sigma = 10.471586268669952

[screen.rows."hold_snm1@ss"]
worst = 199.2555392218254
misses = 0
mean = 214.73629234697657
sigma = 6.554156404800372

[screen.rows."read_held0@ss"]
worst = 799.9996560535603
misses = 0
mean = 799.9997896196992
sigma = 5.7585687096144797e-05

[screen.rows."read_held1@ss"]
worst = 799.512957138198
misses = 0
mean = 799.6738570125292
sigma = 0.07664718866257993

[screen.rows."write_t0@ss"]
worst = 0.8526552590931953
misses = 0
mean = 0.6978553598320195
sigma = 0.07331031074307136

[screen.rows."write_t1@ss"]
worst = 0.8334065726787259
misses = 0
mean = 0.7778250405429711
sigma = 0.030285781490975223

[screen.rows."halfselect_held1@ss"]
worst = 799.512957340076
misses = 0
mean = 799.6738571525111
sigma = 0.07664718415177244

[screen.rows."halfselect_duty@ss"]
worst = 0.9970319634303451
misses = 0
mean = 0.998470934573561
sigma = 0.00044970396601259975
edge = 0.9971218226755232

[screen.rows."write_read_16x2@ss"]
worst = 345.44959469051514
misses = 0
mean = 416.62308745555276
sigma = 15.163391351755806
read0_ns_mean = 8.423729137808431
read0_ns_sigma = 5.245948347270985
edge = 24.161574179621383

[violations]
hold_snm0 = -3.2686087762294425
hold_snm1 = -0.5551717219780002
read_held0 = -7.9999723334700015
read_held1 = -7.975125325570359
write_t0 = -0.9820390041457506
write_t1 = -0.9828694572808666
halfselect_held1 = -7.975125325774749
halfselect_duty = -0.6016004988402124
write_read_16x2 = -2.9804267912339673

[nominal]

[nominal.tt]
write0_ns = 0.4965731849493267
write0_margin_mv = 421.69616318090084
write0_held_mv = 799.9997859948678
write1_ns = 0.6620084104279584
write1_margin_mv = 426.65171912040654
write1_held_mv = 799.8621787457106
margin_mv = 421.69616318090084
read0_ns = 3.89100481123927
read_held0_mv = 799.9997860020044
read_q0_mv = 53.89465689435647
read_held1_mv = 799.8621783925145
read_q1_mv = 799.9998509578061
halfselect_qb_mv = 79.8631406577082
halfselect_duty_max = 0.9987459098920226
halfselect_held1_mv = 799.8621784904107
snm0_mv = 491.22925076741734
snm1_mv = 210.38929337688026
leak_q1_pa = 0.07367760915255595
peer_leak_pa = 0.03085606856828571
leak_ratio_q1 = 2.387783427091642

[nominal.ss]
write0_ns = 0.6835138220951578
write0_margin_mv = 419.7336160113178
write0_held_mv = 799.9997785023372
write1_ns = 0.7620896372684456
write1_margin_mv = 425.8515819604268
write1_held_mv = 799.7134319934114
margin_mv = 419.7336160113178
read0_ns = 6.188946901654916
read_held0_mv = 799.9997785094391
read_q0_mv = 49.3305864761718
read_held1_mv = 799.7134315385547
read_q1_mv = 799.9998119531873
halfselect_qb_mv = 79.55230978260876
halfselect_duty_max = 0.9985135132446885
halfselect_held1_mv = 799.713431669161
snm0_mv = 468.2925075559156
snm1_mv = 215.57391670223356
leak_q1_pa = 0.04082866857102463
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 6.193717105263158

[nominal.ff]
write0_ns = 0.36860477191663676
write0_margin_mv = 422.03540884108276
write0_held_mv = 799.9997777126542
write1_ns = 0.6057108620790501
write1_margin_mv = 411.9836154382619
write1_held_mv = 799.812016613716
margin_mv = 411.9836154382619
read0_ns = 2.833326904986862
read_held0_mv = 799.9997777201991
read_q0_mv = 58.53453379485787
read_held1_mv = 799.812016456571
read_q1_mv = 799.9998726830137
halfselect_qb_mv = 80.8830419027351
halfselect_duty_max = 0.9978566914796829
halfselect_held1_mv = 799.8120165374106
snm0_mv = 507.3482545994179
snm1_mv = 195.07777121748853
leak_q1_pa = 0.13662378520185037
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 0.4299818846452151

[nominal.sf]
write0_ns = 0.31345922975626195
write0_margin_mv = 422.3450004470147
write0_held_mv = 799.9972332217552
write1_ns = 0.5908488108268415
write1_margin_mv = 425.6988063816282
write1_held_mv = 799.966856527513
margin_mv = 422.3450004470147
read0_ns = 2.804828544648302
read_held0_mv = 799.9972333470001
read_q0_mv = 55.07657361075744
read_held1_mv = 799.9668547794842
read_q1_mv = 799.9977227155141
halfselect_qb_mv = 79.84607584017039
halfselect_duty_max = 0.9973389776423573
halfselect_held1_mv = 799.9668565780106
snm0_mv = 386.86087762294426
snm1_mv = 179.360520913462
leak_q1_pa = 0.2827200279442721
peer_leak_pa = 0.539258633407147
leak_ratio_q1 = 0.5242753855566277

[nominal.fs]
write0_ns = 0.8980497927124684
write0_margin_mv = 415.0828307868126
write0_held_mv = 799.9999836176659
write1_ns = 0.856527135956668
write1_margin_mv = 398.04267912339674
write1_held_mv = 797.5125331564063
margin_mv = 398.04267912339674
read0_ns = 7.286616754791069
read_held0_mv = 799.9999836179994
read_q0_mv = 45.54092712322783
read_held1_mv = 797.5125325570359
read_q1_mv = 799.99998802608
halfselect_qb_mv = 95.3732648528596
halfselect_duty_max = 0.9720600498840213
halfselect_held1_mv = 797.5125325774749
snm0_mv = 481.5928315595557
snm1_mv = 115.51717219780002
leak_q1_pa = 0.02759641473670804
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.1182707963154334

[fault_snm1_mv]
tt = 159.211617819747
ss = 184.3182231508149
ff = 121.49487403420996
sf = 174.8743215027909
fs = 29.468074676589698
