known loop for the Tian measurement: one pole at 10 kHz, 10 kohm output, 10 pF and a 0.1 divider
.param inject=0
vreference reference 0 0.35
e1 first 0 reference feedback 1000
r1 first pole 1k
c1 pole 0 15.9155n
e2 buffer 0 pole 0 1
ro buffer amplifier 10k
vprobe network amplifier dc 0 ac {1-inject}
iprobe 0 amplifier dc 0 ac {inject}
cl network 0 10p
rf1 network feedback 90k
rf2 feedback reference 10k
.control
foreach phase 1 0
  alterparam inject = 0
  reset
  op
  let column_{$phase} = v(feedback)
  let reference_{$phase} = v(reference)
  print column_{$phase} reference_{$phase}
  ac dec 40 1k 1g
  wrdata loop_voltage_{$phase}.txt v(network) v(amplifier)
  alterparam inject = 1
  reset
  ac dec 40 1k 1g
  wrdata loop_current_{$phase}.txt i(vprobe)
end
.endc
.end
