* Two tones into a cubic differential transconductor (parameters a1, a3, amp, f1, f2 and rload)
* Each tone is amp peak across inp and inn.
Vtone1p inp tonep sin(0 {amp/2} {f1})
Vtone2p tonep 0 sin(0 {amp/2} {f2})
Vtone1n inn tonen sin(0 {-amp/2} {f1})
Vtone2n tonen 0 sin(0 {-amp/2} {f2})

* The cube is written as a product because ngspice 45 returns +|v|^3 for v^3, pow(v,3) and v**3.
Bcubic outn outp I = a1*v(inp,inn) + a3*v(inp,inn)*v(inp,inn)*v(inp,inn)
Rloadp outp 0 {rload}
Rloadn outn 0 {rload}
