* A model library in the form of the kit's, one corner that takes a test model file
.lib tt
.param corner_factor=1
.include continuous/parameters_test.spice
.include continuous/models_test.spice
.include corners/tt.spice
.endl tt
