* SUPPLY AND REFERENCE
vsupply supply 0 dc {vdd} sin({vdd} {ripple/2} 10k) ac {acsupply}
rsupply supply VIN 1
vreference reference 0 0.6
rreference reference VREF 10k

* ENABLE AND TRIM PINS
* Each deck gives the enable waveform on node enable. The code is static, as after test, so that operating points see it.
renable enable EN 1k
vtrim0 trim0 0 dc {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 dc {vdd*floor(code/8)}
rtrim0 trim0 TRIM0 1k
rtrim1 trim1 TRIM1 1k
rtrim2 trim2 TRIM2 1k
rtrim3 trim3 TRIM3 1k

* OUTPUT LOAD
* Each deck gives the sink current in amperes as the voltage of node loadset. The sink stops at 0 V.
cout VOUT esr 10n
resr esr 0 50m
bload VOUT 0 i = v(loadset)*min(1, max(0, v(VOUT)/0.05))
