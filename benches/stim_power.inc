* ------------------------------------------------------------------------------
* stim_power.inc    power access pattern on the digital rail
* ------------------------------------------------------------------------------
* Typed out by benches/stimulus.py; regenerate it, never edit it.

* W  0 0xAAAA
* R  1
* W  1 0x5555
* R  0
* W  2 0xAAAA
* R  3
* W  3 0x5555
* R  2

.csparam stim_stop=1850n
.csparam stim_first=150n

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
VCLK CLK 0 PULSE(0 1.8 0 1n 1n 11.5n 25n)
VRST_N RST_N 0 PWL(0 0 30n 0 31n 1.8)

* ------------------------------------------------------------------------------
* Access inputs
* ------------------------------------------------------------------------------
VCS CS 0 PWL(0n 0 140n 0 141n 1.8 1660n 1.8 1661n 0)
VWE WE 0 PWL(0n 0 60n 0 61n 1.8 260n 1.8 261n 0 460n 0 461n 1.8 660n 1.8 661n 0
+ 860n 0 861n 1.8 1060n 1.8 1061n 0 1260n 0 1261n 1.8 1460n 1.8 1461n 0)
VA0 A0 0 PWL(0n 0 260n 0 261n 1.8 660n 1.8 661n 0 1060n 0 1061n 1.8 1460n 1.8
+ 1461n 0)
VA1 A1 0 PWL(0n 0 860n 0 861n 1.8)
VA2 A2 0 PWL(0n 0)
VA3 A3 0 PWL(0n 0)
VD0 D0 0 PWL(0n 0 460n 0 461n 1.8 860n 1.8 861n 0 1260n 0 1261n 1.8)
VD1 D1 0 PWL(0n 0 60n 0 61n 1.8 460n 1.8 461n 0 860n 0 861n 1.8 1260n 1.8 1261n
+ 0)
VD2 D2 0 PWL(0n 0 460n 0 461n 1.8 860n 1.8 861n 0 1260n 0 1261n 1.8)
VD3 D3 0 PWL(0n 0 60n 0 61n 1.8 460n 1.8 461n 0 860n 0 861n 1.8 1260n 1.8 1261n
+ 0)
VD4 D4 0 PWL(0n 0 460n 0 461n 1.8 860n 1.8 861n 0 1260n 0 1261n 1.8)
VD5 D5 0 PWL(0n 0 60n 0 61n 1.8 460n 1.8 461n 0 860n 0 861n 1.8 1260n 1.8 1261n
+ 0)
VD6 D6 0 PWL(0n 0 460n 0 461n 1.8 860n 1.8 861n 0 1260n 0 1261n 1.8)
VD7 D7 0 PWL(0n 0 60n 0 61n 1.8 460n 1.8 461n 0 860n 0 861n 1.8 1260n 1.8 1261n
+ 0)
VD8 D8 0 PWL(0n 0 460n 0 461n 1.8 860n 1.8 861n 0 1260n 0 1261n 1.8)
VD9 D9 0 PWL(0n 0 60n 0 61n 1.8 460n 1.8 461n 0 860n 0 861n 1.8 1260n 1.8 1261n
+ 0)
VD10 D10 0 PWL(0n 0 460n 0 461n 1.8 860n 1.8 861n 0 1260n 0 1261n 1.8)
VD11 D11 0 PWL(0n 0 60n 0 61n 1.8 460n 1.8 461n 0 860n 0 861n 1.8 1260n 1.8
+ 1261n 0)
VD12 D12 0 PWL(0n 0 460n 0 461n 1.8 860n 1.8 861n 0 1260n 0 1261n 1.8)
VD13 D13 0 PWL(0n 0 60n 0 61n 1.8 460n 1.8 461n 0 860n 0 861n 1.8 1260n 1.8
+ 1261n 0)
VD14 D14 0 PWL(0n 0 460n 0 461n 1.8 860n 1.8 861n 0 1260n 0 1261n 1.8)
VD15 D15 0 PWL(0n 0 60n 0 61n 1.8 460n 1.8 461n 0 860n 0 861n 1.8 1260n 1.8
+ 1261n 0)
