# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 185
batch = 11
seed = 1
tier = 2
area_um2 = 6.388050000000001
width_nm = 5755
height_nm = 1110
deck = 1
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 195
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.4121884041958
misses = 0
mean = 467.2598044163997
sigma = 9.040100239514857

[screen.rows."hold_snm1@ss"]
worst = 205.98639820088772
misses = 0
mean = 227.97253851032076
sigma = 8.78671214118608

[screen.rows."read_held0@ss"]
worst = 799.9997086734954
misses = 0
mean = 799.9998258080152
sigma = 4.990862979553688e-05

[screen.rows."read_held1@ss"]
worst = 799.3622188226493
misses = 0
mean = 799.5822788548417
sigma = 0.1033731778843164

[screen.rows."write_t0@ss"]
worst = 0.8537216098851967
misses = 0
mean = 0.6676432563506082
sigma = 0.08514639262027289

[screen.rows."write_t1@ss"]
worst = 0.7928598764899846
misses = 0
mean = 0.7453898791995393
sigma = 0.023202048535798367

[screen.rows."halfselect_held1@ss"]
worst = 799.3622188806172
misses = 0
mean = 799.5822788914888
sigma = 0.10337317805808975

[screen.rows."halfselect_duty@ss"]
worst = 0.9979129396378994
misses = 0
mean = 0.9994137642594675
sigma = 0.0005121640867928259
edge = 0.997877271999089

[screen.rows."write_read_16x2@ss"]
worst = 379.38608155686524
misses = 0
mean = 415.98132268452446
sigma = 7.803412078523327
read0_ns_mean = 7.531605032987582
read0_ns_sigma = 4.721246071152324
edge = 21.695343246444555

[violations]
hold_snm0 = -3.313703592038107
hold_snm1 = -0.41335577538717044
read_held0 = -7.999974726890307
read_held1 = -7.965792566989093
write_t0 = -0.9815106284035338
write_t1 = -0.9834842283850531
halfselect_held1 = -7.965792567080174
halfselect_duty = -0.45931325009465174
write_read_16x2 = -2.9725012648466573

[nominal]

[nominal.tt]
write0_ns = 0.4705487332597933
write0_margin_mv = 419.2922230336052
write0_held_mv = 799.9998203349556
write1_ns = 0.6414800754490813
write1_margin_mv = 426.42153025060213
write1_held_mv = 799.8246989528895
margin_mv = 419.2922230336052
read0_ns = 3.572133083924953
read_held0_mv = 799.9998203399813
read_q0_mv = 50.45887114731737
read_held1_mv = 799.8246988170229
read_q1_mv = 799.9999696480725
halfselect_qb_mv = 81.66207075962545
halfselect_duty_max = 0.9989143703132868
halfselect_held1_mv = 799.8246988365158
snm0_mv = 479.1408877407091
snm1_mv = 217.93102687724837
leak_q1_pa = 0.02702200442572522
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 0.8757959097617541

[nominal.ss]
write0_ns = 0.6474695003406339
write0_margin_mv = 417.58848169109035
write0_held_mv = 799.9998164874801
write1_ns = 0.7387656528964897
write1_margin_mv = 425.69348687398536
write1_held_mv = 799.6360002119433
margin_mv = 417.58848169109035
read0_ns = 5.501584526043899
read_held0_mv = 799.999816493631
read_q0_mv = 49.61571813271443
read_held1_mv = 799.6359998232822
read_q1_mv = 799.9999530881948
halfselect_qb_mv = 81.13020555969757
halfselect_duty_max = 0.9993188008666039
halfselect_held1_mv = 799.6359998565285
snm0_mv = 466.50195040574914
snm1_mv = 229.8358122893891
leak_q1_pa = 0.017855725578663773
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.708049001068815

[nominal.ff]
write0_ns = 0.3521854702524809
write0_margin_mv = 419.3813908797723
write0_held_mv = 799.9998099456336
write1_ns = 0.5956588585356286
write1_margin_mv = 411.149747116037
write1_held_mv = 799.7760633599459
margin_mv = 411.149747116037
read0_ns = 2.528246215316443
read_held0_mv = 799.9998099506056
read_q0_mv = 51.12050055999026
read_held1_mv = 799.7760633408823
read_q1_mv = 799.9999781980191
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9977884255349636
halfselect_held1_mv = 799.7760633561771
snm0_mv = 483.91338769078624
snm1_mv = 193.58066671615182
leak_q1_pa = 0.044269492585624626
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13932397941774605

[nominal.sf]
write0_ns = 0.2650517230868594
write0_margin_mv = 419.4131832714789
write0_held_mv = 799.9974726260141
write1_ns = 0.5755879282392726
write1_margin_mv = 425.6738923849788
write1_held_mv = 799.9626654840849
margin_mv = 419.4131832714789
read0_ns = 2.0590980630503566
read_held0_mv = 799.9974726890307
read_q0_mv = 41.368509086549736
read_held1_mv = 799.9626650199214
read_q1_mv = 799.9992611482718
halfselect_qb_mv = 81.53903682339532
halfselect_duty_max = 0.9984419206157327
halfselect_held1_mv = 799.9626656344926
snm0_mv = 391.37035920381066
snm1_mv = 196.3028192223676
leak_q1_pa = 0.14903204538507797
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.276364801747403

[nominal.fs]
write0_ns = 0.9244685798233103
write0_margin_mv = 412.56603187121857
write0_held_mv = 799.999987188073
write1_ns = 0.8257885807473428
write1_margin_mv = 397.2501264846657
write1_held_mv = 796.5792584142595
margin_mv = 397.2501264846657
read0_ns = 8.337150555795972
read_held0_mv = 799.9999871882223
read_q0_mv = 47.950393707861195
read_held1_mv = 796.5792566989094
read_q1_mv = 799.9999978070958
halfselect_qb_mv = 112.60545144804098
halfselect_duty_max = 0.9578313250094652
halfselect_held1_mv = 796.5792567080174
snm0_mv = 435.6070794817839
snm1_mv = 101.33557753871705
leak_q1_pa = 0.014404493223207915
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.061733775937311816

[fault_snm1_mv]
tt = 150.30867447560783
ss = 184.5867597828733
ff = 106.77798663946606
sf = 189.0814150905789
fs = 11.398501656189573
