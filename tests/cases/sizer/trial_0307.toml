# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 307
batch = 19
seed = 1
tier = 2
area_um2 = 6.2475000000000005
width_nm = 5950
height_nm = 1050
deck = 0
place = 2
refused = "tier 3 screen: write_t0@ss: 2 of 24 copies miss; write_read_16x2@ss: 2 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 250
l3 = 235
l4 = 160
l5 = 200
w3 = 1050
w5 = 990

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 430.1546058968842
misses = 0
mean = 450.18751614608783
sigma = 9.378540361235178

[screen.rows."hold_snm1@ss"]
worst = 211.05030367061013
misses = 0
mean = 235.79872081460786
sigma = 9.134049725425673

[screen.rows."read_held0@ss"]
worst = 799.9995276760665
misses = 0
mean = 799.999738900515
sigma = 8.376950458140517e-05

[screen.rows."read_held1@ss"]
worst = 799.0574662093937
misses = 0
mean = 799.416374819374
sigma = 0.16724975396009326

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 2
mean = 8.850230983619953
sigma = 27.457994910365986

[screen.rows."write_t1@ss"]
worst = 0.8841664888345804
misses = 0
mean = 0.8016320369140247
sigma = 0.04530810255493105

[screen.rows."halfselect_held1@ss"]
worst = 799.0574662553055
misses = 0
mean = 799.4163748460442
sigma = 0.1672497530641365

[screen.rows."halfselect_duty@ss"]
worst = 0.9988695774227381
misses = 0
mean = 0.999765616375953
sigma = 0.00031861678947248
edge = 0.9988097660075356

[screen.rows."write_read_16x2@ss"]
worst = -111.44197262216294
misses = 2
mean = 370.78001272759883
sigma = 133.4875951766914

[violations]
hold_snm0 = -2.918888628701286
hold_snm1 = -0.5225283209403376
read_held0 = -7.999916255100938
read_held1 = -7.965148229350348
write_t0 = -0.9793044719572572
write_t1 = -0.9821247836082173
halfselect_held1 = -7.9651482294066955
halfselect_duty = -0.610486014693975
write_read_16x2 = -2.965720762119065

[nominal]

[nominal.tt]
write0_ns = 0.5011100213030808
write0_margin_mv = 419.8022049324695
write0_held_mv = 799.9995456780674
write1_ns = 0.64209843687415
write1_margin_mv = 427.9841553112347
write1_held_mv = 799.8429214626598
margin_mv = 419.8022049324695
read0_ns = 3.5931873731151853
read_held0_mv = 799.9995456909471
read_q0_mv = 49.610289288209685
read_held1_mv = 799.8429215111904
read_q1_mv = 799.999985802667
halfselect_qb_mv = 103.32225825666828
halfselect_duty_max = 0.9993868246674538
halfselect_held1_mv = 799.8429215256089
snm0_mv = 451.0818356037256
snm1_mv = 233.11501217821456
leak_q1_pa = 0.026923558868463537
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8725929778202569

[nominal.ss]
write0_ns = 0.7224226492493138
write0_margin_mv = 417.9668694965029
write0_held_mv = 799.9997230001109
write1_ns = 0.7868914648240235
write1_margin_mv = 427.44039668721877
write1_held_mv = 799.5050063801432
margin_mv = 417.9668694965029
read0_ns = 7.824050366664878
read_held0_mv = 799.9997230088707
read_q0_mv = 47.405914983182804
read_held1_mv = 799.5050062735
read_q1_mv = 799.9999765564401
halfselect_qb_mv = 98.28423329355617
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5050062955606
snm0_mv = 449.1438085439936
snm1_mv = 238.2134328150585
leak_q1_pa = 0.017864399196043657
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.709364466003453

[nominal.ff]
write0_ns = 0.35218781583733616
write0_margin_mv = 419.9738654720114
write0_held_mv = 799.9990046803525
write1_ns = 0.5786101972199305
write1_margin_mv = 411.0768996794194
write1_held_mv = 799.8386694388724
margin_mv = 411.0768996794194
read0_ns = 2.4644936219252287
read_held0_mv = 799.9990047069953
read_q0_mv = 52.36204870297753
read_held1_mv = 799.8386694345626
read_q1_mv = 799.9999898468619
halfselect_qb_mv = 111.99363644485605
halfselect_duty_max = 0.9990254566073418
halfselect_held1_mv = 799.8386694463597
snm0_mv = 447.5683729216572
snm1_mv = 221.4782253959716
leak_q1_pa = 0.043926884699119206
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.13824643894815683

[nominal.sf]
write0_ns = 0.2849258892407107
write0_margin_mv = 419.86285768593035
write0_held_mv = 799.9916252720701
write1_ns = 0.5625398730184372
write1_margin_mv = 427.51391723284814
write1_held_mv = 799.9739763720927
margin_mv = 419.86285768593035
read0_ns = 2.5346406359608267
read_held0_mv = 799.9916255100939
read_q0_mv = 43.34049845907345
read_held1_mv = 799.9739762380221
read_q1_mv = 799.9996673932247
halfselect_qb_mv = 103.67399458840816
halfselect_duty_max = 0.9979824330657721
halfselect_held1_mv = 799.9739766668462
snm0_mv = 351.8888628701286
snm1_mv = 214.1947313500826
leak_q1_pa = 0.1489615722438664
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2762341164598924

[nominal.fs]
write0_ns = 1.034776402137144
write0_margin_mv = 413.0261040241202
write0_held_mv = 799.9999754221218
write1_ns = 0.8937608195891329
write1_margin_mv = 396.5720762119065
write1_held_mv = 796.5148238187294
margin_mv = 396.5720762119065
read0_ns = 8.43977695634375
read_held0_mv = 799.9999754225666
read_q0_mv = 46.39377711550891
read_held1_mv = 796.5148229350348
read_q1_mv = 799.9999989357328
halfselect_qb_mv = 124.77127355796696
halfselect_duty_max = 0.9729486014693975
halfselect_held1_mv = 796.5148229406695
snm0_mv = 412.2701154732187
snm1_mv = 112.25283209403376
leak_q1_pa = 0.013461887854449017
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.057693808895414755

[fault_snm1_mv]
tt = 129.14476159315413
ss = 140.29451485952026
ff = 115.77727262445931
sf = 200.6604210529939
fs = 2.589554277153379e-07
