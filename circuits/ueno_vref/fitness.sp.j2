ueno_vref fitness deck, corner {{ corner }}
{{ library }}
.include {{ block }}

* Solver tolerances and the iteration limits of the fitness
* The session runs without ngbehavior=hsa, under which every point of a DC sweep starts a fresh
* operating point. Sweeps then continue from the last point, so reltol and vntol are tightened
* until the figures at tt agree with a run in hsa mode. At ss and ff the models give about 2 %
* more core current without hsa.
.options reltol=1e-6 vntol=1e-9 {{ limits }}
.temp {{ operating.temperature }}

* Supply and loads, as in the benches
VDD VDD 0 {{ operating.supply }}
XDUT VDD 0 VREF IBIAS ueno_vref
CLOAD VREF 0 1p
VIBIAS IBIAS ibias_load 0
XMLOAD ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=1 mult=1
.end
