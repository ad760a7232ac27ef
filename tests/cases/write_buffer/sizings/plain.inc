.param A=1
