# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 218
batch = 13
seed = 1
tier = 2
area_um2 = 6.277050000000001
width_nm = 5655
height_nm = 1110
deck = 2
place = 2

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 260
l3 = 285
l4 = 185
l5 = 200
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 443.47442349535277
misses = 0
mean = 464.190261436762
sigma = 9.786300983491575

[screen.rows."hold_snm1@ss"]
worst = 200.6001745366693
misses = 0
mean = 223.91207404742133
sigma = 9.319200673787703

[screen.rows."read_held0@ss"]
worst = 799.9996546603766
misses = 0
mean = 799.9998079416974
sigma = 6.077935644642269e-05

[screen.rows."read_held1@ss"]
worst = 799.0492281034935
misses = 0
mean = 799.4094231015073
sigma = 0.16772349306180534

[screen.rows."write_t0@ss"]
worst = 0.8597764628252591
misses = 0
mean = 0.6689616837378776
sigma = 0.0873869598345945

[screen.rows."write_t1@ss"]
worst = 0.848758013713649
misses = 0
mean = 0.772734144282221
sigma = 0.038295569454323046

[screen.rows."halfselect_held1@ss"]
worst = 799.0492282093115
misses = 0
mean = 799.4094231659548
sigma = 0.16772349047697863

[screen.rows."halfselect_duty@ss"]
worst = 0.9958174899220467
misses = 0
mean = 0.9982770385298257
sigma = 0.0007974906247976493
edge = 0.9958845666554328

[screen.rows."write_read_16x2@ss"]
worst = 140.15812669572318
misses = 0
mean = 405.22063715585597
sigma = 56.55578867730547
read0_ns_mean = 9.12100560693549
read0_ns_sigma = 7.5092443165212535
edge = 31.64873855649925

[violations]
hold_snm0 = -3.1054230112214625
hold_snm1 = -0.46428186309742187
read_held0 = -7.999954549472335
read_held1 = -7.963417580823504
write_t0 = -0.981403388324195
write_t1 = -0.98256662034756
halfselect_held1 = -7.963417580964914
halfselect_duty = -0.521933563932776
write_read_16x2 = -2.9688787438028417

[nominal]

[nominal.tt]
write0_ns = 0.4685661532414702
write0_margin_mv = 419.1352738070031
write0_held_mv = 799.9997301434822
write1_ns = 0.6429691636112551
write1_margin_mv = 426.6772148745526
write1_held_mv = 799.810064501868
margin_mv = 419.1352738070031
read0_ns = 3.5227725852030716
read_held0_mv = 799.9997301522401
read_q0_mv = 52.54670809247736
read_held1_mv = 799.8100643486457
read_q1_mv = 799.9999588885462
halfselect_qb_mv = 93.44226813148342
halfselect_duty_max = 0.9988869642838836
halfselect_held1_mv = 799.8100643839873
snm0_mv = 471.48993000926487
snm1_mv = 220.2116351126212
leak_q1_pa = 0.0352962017252656
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.144014787326755

[nominal.ss]
write0_ns = 0.6460231913603689
write0_margin_mv = 417.45036092320674
write0_held_mv = 799.9997963014314
write1_ns = 0.7550889607712179
write1_margin_mv = 426.031127545495
write1_held_mv = 799.4981981790548
margin_mv = 417.45036092320674
read0_ns = 5.853246278374002
read_held0_mv = 799.9997963088064
read_q0_mv = 51.59959033223088
read_held1_mv = 799.4981978678078
read_q1_mv = 799.999937699267
halfselect_qb_mv = 90.83176520151672
halfselect_duty_max = 0.9983945405110717
halfselect_held1_mv = 799.498197921768
snm0_mv = 462.9661927270657
snm1_mv = 226.06618198741276
leak_q1_pa = 0.022583280731569566
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.425043163693168

[nominal.ff]
write0_ns = 0.3485413706490217
write0_margin_mv = 419.14555095690196
write0_held_mv = 799.9996219812468
write1_ns = 0.59405345023346
write1_margin_mv = 410.9482357264891
write1_held_mv = 799.7999669119803
margin_mv = 410.9482357264891
read0_ns = 2.482568004659896
read_held0_mv = 799.9996219918268
read_q0_mv = 53.300928904311014
read_held1_mv = 799.7999668687759
read_q1_mv = 799.9999696119746
halfselect_qb_mv = 97.87776613265466
halfselect_duty_max = 0.9982886947691441
halfselect_held1_mv = 799.7999668969526
snm0_mv = 476.6481522016181
snm1_mv = 204.9249551035598
leak_q1_pa = 0.059196571255970554
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.18630215513123236

[nominal.sf]
write0_ns = 0.26351794156651565
write0_margin_mv = 419.1270073753719
write0_held_mv = 799.9954548197052
write1_ns = 0.5688342959549288
write1_margin_mv = 425.93174345085816
write1_held_mv = 799.9647532848832
margin_mv = 419.1270073753719
read0_ns = 2.1700658454142996
read_held0_mv = 799.9954549472335
read_q0_mv = 42.81731206571745
read_held1_mv = 799.9647528306295
read_q1_mv = 799.9989283621774
halfselect_qb_mv = 93.53505873039258
halfselect_duty_max = 0.9969944776967168
halfselect_held1_mv = 799.964753978928
snm0_mv = 370.5423011221462
snm1_mv = 192.29995360117042
leak_q1_pa = 0.21471127827077385
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.3981622741445298

[nominal.fs]
write0_ns = 0.9298305837902507
write0_margin_mv = 412.2364570989029
write0_held_mv = 799.999983951167
write1_ns = 0.8716689826219977
write1_margin_mv = 396.8878743802842
write1_held_mv = 796.3417570095331
margin_mv = 396.8878743802842
read0_ns = 8.393487212543263
read_held0_mv = 799.9999839514682
read_q0_mv = 50.00894756821856
read_held1_mv = 796.3417580823503
read_q1_mv = 799.9999974015749
halfselect_qb_mv = 119.91471962616832
halfselect_duty_max = 0.9640933563932776
halfselect_held1_mv = 796.3417580964914
snm0_mv = 436.24142617589223
snm1_mv = 106.42818630974219
leak_q1_pa = 0.014294988803786879
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.061264469507163195

[fault_snm1_mv]
tt = 126.52863044586807
ss = 161.18729298268858
ff = 84.70656794465884
sf = 182.84802917742877
fs = 3.3240042770141824e-07
