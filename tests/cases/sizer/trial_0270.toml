# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 270
batch = 16
seed = 1
tier = 2
area_um2 = 6.059200000000001
width_nm = 5410
height_nm = 1120
deck = 3
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 300
l2 = 260
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 835

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 446.3263059423393
misses = 0
mean = 466.45133633019253
sigma = 9.979399440386135

[screen.rows."hold_snm1@ss"]
worst = 218.08466198452456
misses = 0
mean = 229.76906531232484
sigma = 6.9940592285601015

[screen.rows."read_held0@ss"]
worst = 799.9996290216558
misses = 0
mean = 799.9997614096814
sigma = 5.8881694527171046e-05

[screen.rows."read_held1@ss"]
worst = 799.4590648280431
misses = 0
mean = 799.6565492047467
sigma = 0.07856307807510564

[screen.rows."write_t0@ss"]
worst = 0.3920289621423194
misses = 0
mean = 0.34866442871100817
sigma = 0.023705335799713283

[screen.rows."write_t1@ss"]
worst = 0.7348684131796972
misses = 0
mean = 0.6894304876647794
sigma = 0.017841727389664296

[screen.rows."halfselect_held1@ss"]
worst = 799.4590649218667
misses = 0
mean = 799.6565493171745
sigma = 0.07856307947599873

[screen.rows."halfselect_duty@ss"]
worst = 0.9995367508381605
misses = 0
mean = 0.9999251921350757
sigma = 0.00012744874651616435
edge = 0.9995428458955272

[screen.rows."write_read_16x2@ss"]
worst = 416.74132912906214
misses = 0
mean = 417.07624740893635
sigma = 0.29610819850960546
read0_ns_mean = 3.605865288925182
read0_ns_sigma = 2.5620744598857885
edge = 11.292088668582547

[violations]
hold_snm0 = -3.2729590901218035
hold_snm1 = -0.3768261806035471
read_held0 = -7.999969292079635
read_held1 = -7.964664305598306
write_t0 = -0.9917571799997912
write_t1 = -0.9852348667526294
halfselect_held1 = -7.964664264874119
halfselect_duty = -0.41251143155991987
write_read_16x2 = -2.9684072446783905

[nominal]

[nominal.tt]
write0_ns = 0.23393892574484276
write0_margin_mv = 417.6939795187033
write0_held_mv = 799.9997939569073
write1_ns = 0.6175253980553777
write1_margin_mv = 423.59752862896096
write1_held_mv = 799.8364337885514
margin_mv = 417.6939795187033
read0_ns = 1.6131348491458795
read_held0_mv = 799.9997939689302
read_q0_mv = 72.49562469517836
read_held1_mv = 799.8364335549235
read_q1_mv = 799.9997929156494
halfselect_qb_mv = 81.55133252574204
halfselect_duty_max = 0.9991732118651271
halfselect_held1_mv = 799.8364336766045
snm0_mv = 485.42062315754583
snm1_mv = 216.61862692834077
leak_q1_pa = 0.33818217323733357
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 10.96006605878529

[nominal.ss]
write0_ns = 0.34647865077120166
write0_margin_mv = 416.99734487744047
write0_held_mv = 799.9997772810765
write1_ns = 0.6872068364613853
write1_margin_mv = 422.8863539475686
write1_held_mv = 799.6616605355182
margin_mv = 416.99734487744047
read0_ns = 2.523248343490792
read_held0_mv = 799.9997772905298
read_q0_mv = 55.88624474083765
read_held1_mv = 799.6616601855067
read_q1_mv = 799.9998223532253
halfselect_qb_mv = 80.82546812425593
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6616602940237
snm0_mv = 468.09922539384024
snm1_mv = 229.74832406673812
leak_q1_pa = 0.11630757121294799
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 17.645042437002434

[nominal.ff]
write0_ns = 0.1575769748610547
write0_margin_mv = 416.6215862611309
write0_held_mv = 799.9997876061602
write1_ns = 0.5631217812785252
write1_margin_mv = 409.8647422089484
write1_held_mv = 799.7769838941153
margin_mv = 409.8647422089484
read0_ns = 1.2257891976405375
read_held0_mv = 799.9997876203024
read_q0_mv = 85.28490566242314
read_held1_mv = 799.7769836618469
read_q1_mv = 799.999746289138
halfselect_qb_mv = 83.29841565879212
halfselect_duty_max = 0.997550624422729
halfselect_held1_mv = 799.7769838064695
snm0_mv = 493.52285229582765
snm1_mv = 189.53021741688855
leak_q1_pa = 0.9851125991333642
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 3.1003428234498474

[nominal.sf]
write0_ns = 0.12499944862694612
write0_margin_mv = 416.66192394830017
write0_held_mv = 799.9969291664934
write1_ns = 0.5428607301251418
write1_margin_mv = 422.5253063122201
write1_held_mv = 799.9614255349403
margin_mv = 416.66192394830017
read0_ns = 1.163702446781997
read_held0_mv = 799.9969292079635
read_q0_mv = 30.714315147684527
read_held1_mv = 799.9614216106813
read_q1_mv = 799.9955124812016
halfselect_qb_mv = 81.51341103306345
halfselect_duty_max = 0.9975688960403204
halfselect_held1_mv = 799.9614245762345
snm0_mv = 387.29590901218035
snm1_mv = 182.4049173018127
leak_q1_pa = 1.5262246761543752
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.8302287535378015

[nominal.fs]
write0_ns = 0.41214100001044507
write0_margin_mv = 414.26577019725346
write0_held_mv = 799.9999855822666
write1_ns = 0.7382566623685278
write1_margin_mv = 396.84072446783904
write1_held_mv = 796.4664264772033
margin_mv = 396.84072446783904
read0_ns = 2.534498174614228
read_held0_mv = 799.9999855826671
read_q0_mv = 60.13681558066628
read_held1_mv = 796.4664305598305
read_q1_mv = 799.999987132528
halfselect_qb_mv = 115.90664395229992
halfselect_duty_max = 0.953151143155992
halfselect_held1_mv = 796.4664264874119
snm0_mv = 438.0618329052104
snm1_mv = 97.68261806035471
leak_q1_pa = 0.09042549695137403
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.38753967037000897

[fault_snm1_mv]
tt = 151.87955402001216
ss = 188.91341921615427
ff = 104.04621082265963
sf = 177.33635701945857
fs = 7.908954329484389
