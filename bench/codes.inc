* code pins, static, each through 10 kohm
vcode0 code0_level 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_level 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_level 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_level 0 {vdd*(floor(code/8)-2*floor(code/16))}
rcode0 code0_level code0 10k
rcode1 code1_level code1 10k
rcode2 code2_level code2 10k
rcode3 code3_level code3 10k
