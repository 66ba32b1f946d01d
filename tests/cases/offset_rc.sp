read-out test: a falling mean and a rising difference
vmean mean 0 pwl(0 1.8 2n 1.8 6n 0)
vdifference difference 0 pwl(0 0 2n 0 6n 0.4)
rmean mean 0 1k
rdifference difference 0 1k
.end
