* offset of the clocked integrator

* input held at common mode through the source resistance
RSRC vcm vin 500

* integrator with the flash's reset load
XCORE vin vcm vrp vrn vo ibias trim0 trim1 trim2 trim3 trim4 trim5 p1 p1b p1e p1eb p2 p2b p3 p3b stw vdda 0 integrator
CFLASH vo 0 1.2p

* start at common mode
.ic v(vo)={vdd/2} v(xcore.vx)={vdd/2}
