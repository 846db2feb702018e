* rppd card with the kit's head, contact and parasitic values
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+lhead=0.86e-6
+rzspec=35e-6
+cax=90e-18
+cpx=25e-18
.ends rppd
