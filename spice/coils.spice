* Peaking coils of the signal path, shared by the chain and the stage testbenches
* (the reasons for each value are in chain.spice)

* input pi
.param l_m = 0.775n

* stage 1
.param l1_s1 = 1.26n
.param l3_s1 = 1.33n
.param l2_s1 = 2.27n

* stage 2
.param l1_s2 = 3.02n
.param l3_s2 = 3.29n
.param l2_s2 = 5.43n

* stage 3
.param l1_s3 = 2.29n
.param l3_s3 = 3.28n
.param l2_s3 = 5.71n

* stage 4
.param l1_s4 = 2.61n
.param l3_s4 = 2.68n
.param l2_s4 = 4.24n
