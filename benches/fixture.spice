* Bench sources and loads around the analog top
vdd vdd 0 {vdd}

* photodiode: the deck drives the photocurrent into node photo
cpd photo 0 8p
rpd photo in 100
cpad in 0 0.5p

* limiting amplifier input
cla out 0 150f

* tester reference current, 10 uA with 100 MOhm
iiref 0 irefpin 10u
riref irefpin 0 100meg

* threshold levels, each through 1 kOhm
vthrcom thrcomsrc 0 0.4
vthrlo thrlosrc 0 0.61
vthrhi thrhisrc 0 0.79
rthrcom thrcomsrc thrcom 1k
rthrlo thrlosrc thrlo 1k
rthrhi thrhisrc thrhi 1k

* static Cf trim pins through 1 kOhm, set by the deck's cf0 to cf3 params
vcf0 cf0src 0 {cf0 * vdd}
vcf1 cf1src 0 {cf1 * vdd}
vcf2 cf2src 0 {cf2 * vdd}
vcf3 cf3src 0 {cf3 * vdd}
rcf0 cf0src cf0 1k
rcf1 cf1src cf1 1k
rcf2 cf2src cf2 1k
rcf3 cf3src cf3 1k
