# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 170
batch = 10
seed = 1
tier = 2
area_um2 = 6.376950000000001
width_nm = 5745
height_nm = 1110
deck = 2
place = 0
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 190
l5 = 200
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 441.24692400933094
misses = 0
mean = 461.8424013441549
sigma = 9.582084925108907

[screen.rows."hold_snm1@ss"]
worst = 204.91675701150103
misses = 0
mean = 227.610730826131
sigma = 8.925161919741077

[screen.rows."read_held0@ss"]
worst = 799.9996363354156
misses = 0
mean = 799.999793239534
sigma = 6.364352655322599e-05

[screen.rows."read_held1@ss"]
worst = 799.1718110551953
misses = 0
mean = 799.4768555799561
sigma = 0.1426352329550666

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.736812103795053
sigma = 19.865160392923205

[screen.rows."write_t1@ss"]
worst = 0.831117213511746
misses = 0
mean = 0.7609159955226724
sigma = 0.03400417580316342

[screen.rows."halfselect_held1@ss"]
worst = 799.1718111267656
misses = 0
mean = 799.4768556246397
sigma = 0.14263523152982296

[screen.rows."halfselect_duty@ss"]
worst = 0.9977139122784138
misses = 0
mean = 0.999161074597699
sigma = 0.0005985271726183645
edge = 0.9973654930798439

[screen.rows."write_read_16x2@ss"]
worst = 52.42054875571289
misses = 1
mean = 397.866968555511
sigma = 76.77825355028152

[violations]
hold_snm0 = -3.099830070207517
hold_snm1 = -0.49435525972037725
read_held0 = -7.999954150298561
read_held1 = -7.966308185707761
write_t0 = -0.9810753633921414
write_t1 = -0.9828387527453402
halfselect_held1 = -7.966308185788831
halfselect_duty = -0.5570488580912347
write_read_16x2 = -2.9725934480770753

[nominal]

[nominal.tt]
write0_ns = 0.47770784839845426
write0_margin_mv = 419.2680254661191
write0_held_mv = 799.9997191284148
write1_ns = 0.6407561820306995
write1_margin_mv = 426.3640561965466
write1_held_mv = 799.8262845391087
margin_mv = 419.2680254661191
read0_ns = 3.573673673344743
read_held0_mv = 799.9997191367421
read_q0_mv = 50.457182161379706
read_held1_mv = 799.8262844378111
read_q1_mv = 799.9999696484729
halfselect_qb_mv = 91.80686178463556
halfselect_duty_max = 0.9990152912214398
halfselect_held1_mv = 799.826284461641
snm0_mv = 469.72740555587035
snm1_mv = 223.19376273366856
leak_q1_pa = 0.02695460770817809
peer_leak_pa = 0.030854333844809734
leak_ratio_q1 = 0.8736084805380542

[nominal.ss]
write0_ns = 0.6581912158227485
write0_margin_mv = 417.56778970698826
write0_held_mv = 799.9997811539745
write1_ns = 0.7490953276002443
write1_margin_mv = 425.63157339765365
write1_held_mv = 799.5519309872915
margin_mv = 417.56778970698826
read0_ns = 6.168628935808314
read_held0_mv = 799.9997811620008
read_q0_mv = 49.61140821474747
read_held1_mv = 799.5519305101449
read_q1_mv = 799.9999529232051
halfselect_qb_mv = 89.43188908145586
halfselect_duty_max = 0.9992750994861126
halfselect_held1_mv = 799.5519305470098
snm0_mv = 460.6854941417933
snm1_mv = 229.63442303897693
leak_q1_pa = 0.017857717800155715
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.70835114692099

[nominal.ff]
write0_ns = 0.35582604521100514
write0_margin_mv = 419.35852435644733
write0_held_mv = 799.9996176005037
write1_ns = 0.5930372032347151
write1_margin_mv = 411.1366362840221
write1_held_mv = 799.807732191109
margin_mv = 411.1366362840221
read0_ns = 2.52411222599639
read_held0_mv = 799.9996176103969
read_q0_mv = 51.1193831394568
read_held1_mv = 799.8077321658392
read_q1_mv = 799.9999782278803
halfselect_qb_mv = 95.7768300901357
halfselect_duty_max = 0.9984526103362441
halfselect_held1_mv = 799.8077321866939
snm0_mv = 474.94323914985875
snm1_mv = 207.32905996756756
leak_q1_pa = 0.043773202065620034
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.1377635689771114

[nominal.sf]
write0_ns = 0.27084187147147
write0_margin_mv = 419.39812940800556
write0_held_mv = 799.9954149108826
write1_ns = 0.5683865767902745
write1_margin_mv = 425.60832316603523
write1_held_mv = 799.9671051342442
margin_mv = 419.39812940800556
read0_ns = 2.3691789125986418
read_held0_mv = 799.9954150298561
read_q0_mv = 41.26293285566948
read_held1_mv = 799.9671047791528
read_q1_mv = 799.999261308527
halfselect_qb_mv = 91.95367740455868
halfselect_duty_max = 0.9976297281682491
halfselect_held1_mv = 799.9671055537992
snm0_mv = 369.9830070207517
snm1_mv = 196.81107090064273
leak_q1_pa = 0.14898893479619452
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.2762848019877027

[nominal.fs]
write0_ns = 0.9462318303929322
write0_margin_mv = 412.538728384868
write0_held_mv = 799.999982814086
write1_ns = 0.8580623627329942
write1_margin_mv = 397.2593448077075
write1_held_mv = 796.6308167887613
margin_mv = 397.2593448077075
read0_ns = 8.32733535472262
read_held0_mv = 799.9999828144189
read_q0_mv = 47.95012579955943
read_held1_mv = 796.6308185707761
read_q1_mv = 799.9999978102253
halfselect_qb_mv = 114.76253464348711
halfselect_duty_max = 0.9676048858091235
halfselect_held1_mv = 796.6308185788831
snm0_mv = 434.940637291408
snm1_mv = 109.43552597203772
leak_q1_pa = 0.013281530823056054
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.05692106172912934

[fault_snm1_mv]
tt = 120.81123077376844
ss = 155.91864182313998
ff = 78.8696162810986
sf = 185.00692791083307
fs = 2.7370754542939305e-07
