* Generates tests/cases/ngspice_cubic.txt (run here: ngspice -b ngspice_cubic.sp).
* A real ngspice wrdata record for the THD extractor: y = x + 0.01 x^3, x = sin(2 pi 10M t),
* so HD3 = 20 log10(0.0025 / 1.0075) = -52.106 dBc and no HD2. Tight tolerances: at the
* default reltol (1e-3) the solved y is off by up to 2e-4 and HD3 reads 0.4 dB high.
* The cube is written x*x*x: without the hs compatibility mode, v(x)^3 of a negative x
* gives |x|^3 here.
V1 x 0 sin(0 1 10meg)
B1 y 0 v=v(x)+0.01*v(x)*v(x)*v(x)
R1 y 0 1k
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
tran 1n 1.2u 0 2n
wrdata ngspice_cubic.txt v(y) v(x)
.endc
.end
