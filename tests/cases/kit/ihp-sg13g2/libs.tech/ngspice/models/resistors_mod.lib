* rppd card of the kit's form, with round numbers
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 ps=0.18e-6 postsim=0
+kappa=1.85
+weff=w+0.0e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
+rzspec=10e-6
+rqrc=4.5e-6
+rz=rzspec/w-(postsim>0)*rqrc/w

NR1 1 bn 2 dt res_rppd L=leff W=weff
.ends rppd
