known output noise: 10 kohm and a 1 Mohm stand-in for rdc on 1 pF, one pole near 16 MHz
vsource source 0 dc 0
rsource source out 10k
rdc out 0 1meg
cout out 0 1p
.control
op
let column = 0.35
let reference = 0.35
let supply_pin = 1.2
let ground_pin = 0
print column reference supply_pin ground_pin
alter vsource acmag = 1
unset sqrnoise
noise v(out) vsource dec 40 1k 1g 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum onoise_rdc
.endc
.end
