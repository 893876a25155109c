* Nutrad -- linearity, part 1: the string and tree alone, codes 8..255 as one DC sweep
vdd   vdd 0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 10
cref  vref 0 100p
ven   en 0 {vdd}
vcode code 0 8
bd0 d0s 0 v = {vdd}*(floor(v(code)/1+1e-6) - 2*floor(v(code)/2+1e-6))
bd1 d1s 0 v = {vdd}*(floor(v(code)/2+1e-6) - 2*floor(v(code)/4+1e-6))
bd2 d2s 0 v = {vdd}*(floor(v(code)/4+1e-6) - 2*floor(v(code)/8+1e-6))
bd3 d3s 0 v = {vdd}*(floor(v(code)/8+1e-6) - 2*floor(v(code)/16+1e-6))
bd4 d4s 0 v = {vdd}*(floor(v(code)/16+1e-6) - 2*floor(v(code)/32+1e-6))
bd5 d5s 0 v = {vdd}*(floor(v(code)/32+1e-6) - 2*floor(v(code)/64+1e-6))
bd6 d6s 0 v = {vdd}*(floor(v(code)/64+1e-6) - 2*floor(v(code)/128+1e-6))
bd7 d7s 0 v = {vdd}*(floor(v(code)/128+1e-6) - 2*floor(v(code)/256+1e-6))
r0 d0s d0 1k
r1 d1s d1 1k
r2 d2s d2 1k
r3 d3s d3 1k
r4 d4s d4 1k
r5 d5s d5 1k
r6 d6s d6 1k
r7 d7s d7 1k
xdac vref 0 vdd en d0 d1 d2 d3 d4 d5 d6 d7 vtap rdac
ctap vtap 0 0.3p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option klu
save vtap
dc vcode 8 255 1
wrdata lin_tap.dat v(vtap)
.endc
.end
