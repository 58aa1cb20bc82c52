* supplies, reference and bias current
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_series 1
lsupply vdd_series vdd_pin 10n
rground vss_pin vss_series 1
lground vss_series 0 10n

vreference reference_source 0 0.35
rreference reference_source vref 200
creference vref 0 10p

* The reference current is drawn from the supply pin, so the supply current includes it.
ireference vdd_pin iref 5u
rreference_shunt vdd_pin iref 10meg
creference_shunt vdd_pin iref 0.2p
