* Choir as the device under test, with the logic in the loop
.include ../spice/choir.spice

* Device under test
xdut vdd 0 bbi_p bbi_n bbq_p bbq_n lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315
+ iref en bw0 bw1 bw2 bw3 rfp rfn clk rst_n trim load
+ ci_in0 ci_in1 ci_in2 ci_in3 ci_in4 ci_in5 cq_in0 cq_in1 cq_in2 cq_in3 cq_in4 cq_in5
+ ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5 done choir
