* model fit case: a behavioural gb_amp of known gain, poles, slew, swing and offset
* A0 30000, unity gain near 4 MHz (gm 25.13 uS into 1 pF), rout 300 Ohm, slew 5 V/us
* rising and 8 V/us falling, output limits 0.1 and 3.0 V behind rout, offset +1.0 mV
* flipping and -0.3 mV fixed. The input stage saturates as tanh, which the model does
* not use, so the fit must find its own sharpness.

.subckt gb_amp vdd vss inp inm out ibias swap en
bdiff diff 0 v = v(inp, inm) + 1m * (1 - 2 * u(v(swap) - v(vdd) / 2)) - 0.3m
bgm 0 dom i = v(diff) > 0 ? 5u * tanh(25.13u * v(diff) / 5u) : 8u * tanh(25.13u * v(diff) / 8u)
cdom dom 0 1p
rdom dom 0 1.1937G
bclip lim 0 v = min(max(v(dom), 0.1), 3.0)
rout lim out 300
iq vdd vss 300u
rbias ibias vss 80k
.ends gb_amp
