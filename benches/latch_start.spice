* emeref latch start state

* SR latches start with d low
* The operating point otherwise leaves every SR latch metastable. Under the trapezoidal rule its regeneration
* then grew as a step-to-step alternation, which stopped mismatch sample 4 of segment 2 at 29.6 ns.
.nodeset
+ v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(d4)=0 v(d5)=0 v(d6)=0 v(d7)=0
+ v(d8)=0 v(d9)=0 v(d10)=0 v(d11)=0 v(d12)=0 v(d13)=0 v(d14)=0 v(d15)=0
+ v(d16)=0 v(d17)=0 v(d18)=0 v(d19)=0 v(d20)=0 v(d21)=0 v(d22)=0 v(d23)=0
+ v(d24)=0 v(d25)=0 v(d26)=0 v(d27)=0 v(d28)=0 v(d29)=0 v(d30)=0 v(d31)=0
.nodeset
+ v(xdut.xslice0.db)={vdd} v(xdut.xslice1.db)={vdd} v(xdut.xslice2.db)={vdd} v(xdut.xslice3.db)={vdd}
+ v(xdut.xslice4.db)={vdd} v(xdut.xslice5.db)={vdd} v(xdut.xslice6.db)={vdd} v(xdut.xslice7.db)={vdd}
+ v(xdut.xslice8.db)={vdd} v(xdut.xslice9.db)={vdd} v(xdut.xslice10.db)={vdd} v(xdut.xslice11.db)={vdd}
+ v(xdut.xslice12.db)={vdd} v(xdut.xslice13.db)={vdd} v(xdut.xslice14.db)={vdd} v(xdut.xslice15.db)={vdd}
+ v(xdut.xslice16.db)={vdd} v(xdut.xslice17.db)={vdd} v(xdut.xslice18.db)={vdd} v(xdut.xslice19.db)={vdd}
+ v(xdut.xslice20.db)={vdd} v(xdut.xslice21.db)={vdd} v(xdut.xslice22.db)={vdd} v(xdut.xslice23.db)={vdd}
+ v(xdut.xslice24.db)={vdd} v(xdut.xslice25.db)={vdd} v(xdut.xslice26.db)={vdd} v(xdut.xslice27.db)={vdd}
+ v(xdut.xslice28.db)={vdd} v(xdut.xslice29.db)={vdd} v(xdut.xslice30.db)={vdd} v(xdut.xslice31.db)={vdd}
