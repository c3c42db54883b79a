* The first bin's lower length is written with a comma
.subckt test_fet d g s b mult=1
Mtest d g s b test_model l={l} w={w}
.model test_model.1 nmos level=54 lmin=1,5E-6 lmax=2E-6 wmin=1E-6 wmax=1E-5
.model test_model.2 nmos level=54 lmin=2E-6 lmax=4E-6 wmin=1E-6 wmax=1E-5
.ends test_fet
