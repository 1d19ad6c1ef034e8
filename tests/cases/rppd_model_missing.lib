* rppd without its end resistance; rhigh after it has one
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+lhead=0.86e-6
.ends rppd

.subckt rhigh 1 2 bn
+rzspec=160e-6
.ends rhigh
