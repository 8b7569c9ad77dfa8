* disabled levels of rings xa and xb, a start for the operating point
.nodeset v(xa.n0)=1.8 v(xa.n1)=0 v(xa.n2)=1.8 v(xa.n3)=0 v(xa.n4)=1.8 v(xa.n5)=0 v(xa.n6)=1.8 v(xa.n7)=0
.nodeset v(xa.n8)=1.8 v(xa.n9)=0 v(xa.n10)=1.8 v(xa.n11)=0 v(xa.n12)=1.8 v(xa.n13)=0 v(xa.n14)=1.8 v(xa.n15)=0
.nodeset v(xa.n16)=1.8 v(xa.n17)=0 v(xa.n18)=1.8 v(xa.n19)=0 v(xa.n20)=1.8 v(xa.n21)=0 v(xa.n22)=1.8 v(xa.n23)=0
.nodeset v(xa.n24)=1.8 v(xa.n25)=0 v(xa.n26)=1.8 v(xa.n27)=0 v(xa.n28)=1.8 v(xa.n29)=0 v(xa.n30)=1.8 v(xa.b1)=0
.nodeset v(xb.n0)=1.8 v(xb.n1)=0 v(xb.n2)=1.8 v(xb.n3)=0 v(xb.n4)=1.8 v(xb.n5)=0 v(xb.n6)=1.8 v(xb.n7)=0
.nodeset v(xb.n8)=1.8 v(xb.n9)=0 v(xb.n10)=1.8 v(xb.n11)=0 v(xb.n12)=1.8 v(xb.n13)=0 v(xb.n14)=1.8 v(xb.n15)=0
.nodeset v(xb.n16)=1.8 v(xb.n17)=0 v(xb.n18)=1.8 v(xb.n19)=0 v(xb.n20)=1.8 v(xb.n21)=0 v(xb.n22)=1.8 v(xb.n23)=0
.nodeset v(xb.n24)=1.8 v(xb.n25)=0 v(xb.n26)=1.8 v(xb.n27)=0 v(xb.n28)=1.8 v(xb.n29)=0 v(xb.n30)=1.8 v(xb.b1)=0
