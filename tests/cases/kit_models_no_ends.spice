* The first subcircuit is not closed
.subckt test_fet d g s b mult=1
Mtest d g s b test_model l={l} w={w}
.model test_model.1 nmos level=54 lmin=1E-6 lmax=2E-6 wmin=1E-6 wmax=1E-5

.subckt test_cap c0 c1 w=1 l=1
c1 c0 c1 c={w*l*1e-15}
.ends test_cap
