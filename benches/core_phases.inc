* core phases

* macro timing by default; a bench may stretch P3 and the period
.param tp3=146n period=500n

* phases with 2 ns edges through 100 Ohm
* Start inside P1, so that the operating point finds every capacitor plate on a source.
VP1 p1s 0 pulse({vdd} 0 148n 2n 2n {period-152n} {period})
VP1B p1bs 0 pulse(0 {vdd} 148n 2n 2n {period-152n} {period})
VP1E p1es 0 pulse({vdd} 0 145n 2n 2n {period-149n} {period})
VP1EB p1ebs 0 pulse(0 {vdd} 145n 2n 2n {period-149n} {period})
VP2 p2s 0 pulse(0 {vdd} 168n 2n 2n 146n {period})
VP2B p2bs 0 pulse({vdd} 0 168n 2n 2n 146n {period})
VP3 p3s 0 pulse(0 {vdd} 335n 2n 2n {tp3} {period})
VP3B p3bs 0 pulse({vdd} 0 335n 2n 2n {tp3} {period})
VSTW stws 0 pulse(0 {vdd} 318n 2n 2n {tp3+34n} {period})
RP1 p1s p1 100
RP1B p1bs p1b 100
RP1E p1es p1e 100
RP1EB p1ebs p1eb 100
RP2 p2s p2 100
RP2B p2bs p2b 100
RP3 p3s p3 100
RP3B p3bs p3b 100
RSTW stws stw 100
