* Peaking coils of the signal path, shared by the chain and the stage testbenches
* (the reasons for each value are in chain.spice)

* input pi
.param l_m = 0.9358n

* stage 1
.param l1_s1 = 1.455n
.param l3_s1 = 1.306n
.param l2_s1 = 2.622n

* stage 2
.param l1_s2 = 3.488n
.param l3_s2 = 3.8n
.param l2_s2 = 6.272n

* stage 3
.param l1_s3 = 2.645n
.param l3_s3 = 3.788n
.param l2_s3 = 6.595n

* stage 4
.param l1_s4 = 2.562n
.param l3_s4 = 2.631n
.param l2_s4 = 4.897n
