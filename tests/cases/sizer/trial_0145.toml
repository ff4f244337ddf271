# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 145
batch = 9
seed = 1
tier = 2
area_um2 = 6.158500000000001
width_nm = 5450
height_nm = 1130
deck = 0
place = 1
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 280
l2 = 260
l3 = 200
l4 = 285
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
worst = 432.7586359987999
misses = 0
mean = 453.94377713360416
sigma = 9.009095393382413

[screen.rows."hold_snm1@ss"]
worst = 224.20533075856068
misses = 0
mean = 247.53461953194085
sigma = 8.307350391847475

[screen.rows."read_held0@ss"]
worst = 799.9995574626437
misses = 0
mean = 799.999733012975
sigma = 7.956952594435228e-05

[screen.rows."read_held1@ss"]
worst = 799.5209128038576
misses = 0
mean = 799.6841894103118
sigma = 0.07694518357752524

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 16.84873801780571
sigma = 37.072581118310765

[screen.rows."write_t1@ss"]
worst = 0.7829368119942757
misses = 0
mean = 0.7293183557846182
sigma = 0.030235225238333694

[screen.rows."halfselect_held1@ss"]
worst = 799.5209128373675
misses = 0
mean = 799.6841894333289
sigma = 0.07694518324231166

[screen.rows."halfselect_duty@ss"]
worst = 0.9995143264532089
misses = 0
mean = 0.9998991682659835
sigma = 0.0001686039548376593
edge = 0.9993933564014705

[screen.rows."write_read_16x2@ss"]
worst = -195.88202299146428
misses = 4
mean = 336.4892162724865
sigma = 187.67260546686717

[violations]
hold_snm0 = -3.1870781904992844
hold_snm1 = -0.4316692079985006
read_held0 = -7.9999627726777165
read_held1 = -7.9686455173899855
write_t0 = -0.9827362830847087
write_t1 = -0.9837731840962448
halfselect_held1 = -7.968645517449952
halfselect_duty = -0.47813517688214735
write_read_16x2 = -2.972488880746939

[nominal]

[nominal.tt]
write0_ns = 0.4248846088986582
write0_margin_mv = 418.60753969292114
write0_held_mv = 799.9997508285334
write1_ns = 0.6433409304236335
write1_margin_mv = 425.30569894654803
write1_held_mv = 799.8667244438287
margin_mv = 418.60753969292114
read0_ns = 3.617779292497488
read_held0_mv = 799.9997508365462
read_q0_mv = 54.380560008679964
read_held1_mv = 799.8667244204644
read_q1_mv = 799.9999742467172
halfselect_qb_mv = 79.71269229396444
halfselect_duty_max = 0.9996524956077337
halfselect_held1_mv = 799.8667244342722
snm0_mv = 458.51884832660204
snm1_mv = 236.11241651655828
leak_q1_pa = 0.07271722286816829
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.3568988782997384

[nominal.ss]
write0_ns = 0.6014290627863996
write0_margin_mv = 416.9167186859276
write0_held_mv = 799.9997205845432
write1_ns = 0.7359441111140228
write1_margin_mv = 424.54399035285684
write1_held_mv = 799.7241536773911
margin_mv = 416.9167186859276
read0_ns = 10.549270903741231
read_held0_mv = 799.9997205937461
read_q0_mv = 50.26408890221197
read_held1_mv = 799.724153603974
read_q1_mv = 799.9999620840034
halfselect_qb_mv = 79.29446407538286
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7241536252068
snm0_mv = 453.56991462476384
snm1_mv = 249.2911463300861
leak_q1_pa = 0.040850569454908836
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 6.197141400351979

[nominal.ff]
write0_ns = 0.3201043432877455
write0_margin_mv = 418.654171535561
write0_held_mv = 799.9997533071931
write1_ns = 0.5946444576704977
write1_margin_mv = 410.7659613817001
write1_held_mv = 799.8022284564438
margin_mv = 410.7659613817001
read0_ns = 2.6393927399312958
read_held0_mv = 799.9997533147812
read_q0_mv = 58.36234070475691
read_held1_mv = 799.8022284421622
read_q1_mv = 799.9999804099741
halfselect_qb_mv = 80.93125179031802
halfselect_duty_max = 0.9983769236132503
halfselect_held1_mv = 799.802228452541
snm0_mv = 449.54331969750143
snm1_mv = 204.45023753911207
leak_q1_pa = 0.1326729524853132
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.41754769567579225

[nominal.sf]
write0_ns = 0.24461604708582563
write0_margin_mv = 419.28713616967383
write0_held_mv = 799.9962771278992
write1_ns = 0.5740018243680964
write1_margin_mv = 424.3969217128437
write1_held_mv = 799.9707576433377
margin_mv = 419.28713616967383
read0_ns = 4.551782276087806
read_held0_mv = 799.9962772677717
read_q0_mv = 51.50449650506548
read_held1_mv = 799.9707572880685
read_q1_mv = 799.9995809034897
halfselect_qb_mv = 79.75308556646068
halfselect_duty_max = 0.9995130682364106
halfselect_held1_mv = 799.9707575446769
snm0_mv = 378.70781904992845
snm1_mv = 227.8607152393486
leak_q1_pa = 0.3096294921844933
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5741764665553228

[nominal.fs]
write0_ns = 0.863185845764562
write0_margin_mv = 411.77743223221825
write0_held_mv = 799.9999824659742
write1_ns = 0.8113407951877605
write1_margin_mv = 397.2488880746939
write1_held_mv = 796.864551739389
margin_mv = 397.2488880746939
read0_ns = 7.39248167193044
read_held0_mv = 799.9999824661927
read_q0_mv = 43.47670130758283
read_held1_mv = 796.8645517389986
read_q1_mv = 799.9999980129219
halfselect_qb_mv = 107.947824808936
halfselect_duty_max = 0.9597135176882148
halfselect_held1_mv = 796.8645517449952
snm0_mv = 403.2067629090317
snm1_mv = 103.16692079985006
leak_q1_pa = 0.0275621539480575
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.118123524710518

[fault_snm1_mv]
tt = 171.6046270257932
ss = 207.95250303082793
ff = 125.20499375055574
sf = 220.74160684867502
fs = 23.49858235819147
