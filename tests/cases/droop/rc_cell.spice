* DRAND2_DOM_X1 as its node DT alone: 5 fF charged by 50 pA, pulled down by
* A_T and B_T with EN high, precharged with EN low, and Y_T its inverse
.subckt DRAND2_DOM_X1 A_T A_F B_T B_F EN Y_T Y_F VDD VSS
cdt dt VSS 5f
ileak VDD dt 50p
bdown dt VSS i=(v(dt)-v(VSS))*1m*u(v(EN)-0.6)*u(v(A_T)-0.6)*u(v(B_T)-0.6)
bup dt VDD i=(v(dt)-v(VDD))*1m*u(0.6-v(EN))
byt Y_T VSS v=(v(VDD)-v(VSS))*u(0.6-v(dt))
ryf Y_F VSS 1meg
.ends
