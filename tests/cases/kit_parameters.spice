* Parameters of the test library
.param sw_test = 0
