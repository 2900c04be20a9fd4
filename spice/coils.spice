* Peaking coils of the signal path, shared by the chain and the stage testbenches
* (the reasons for each value are in chain.spice)

* input pi
.param l_m = 0.8912n

* stage 1
.param l1_s1 = 1.386n
.param l3_s1 = 1.463n
.param l2_s1 = 2.497n

* stage 2
.param l1_s2 = 3.322n
.param l3_s2 = 3.619n
.param l2_s2 = 5.973n

* stage 3
.param l1_s3 = 2.519n
.param l3_s3 = 3.608n
.param l2_s3 = 6.281n

* stage 4
.param l1_s4 = 2.44n
.param l3_s4 = 2.506n
.param l2_s4 = 4.664n
