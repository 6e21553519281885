.model ldo_va ldo_model
+ beta_high=0.416666
+ beta_low=0.499999
+ r_divider=239227
+ gm1=2.97386e-05
+ r1=4.30437e+07
+ c1=3.55784e-13
+ c_drive=4.78043e-12
+ cm=1.20029e-11
+ i1_max=4.48996e-06
+ gm2=0.0001339
+ i2_low=-1.08021e-05
+ i2_high=3.04728e-05
+ ivff_low=4.82125e-06
+ ivff_high=6.95748e-06
+ r2=875489
+ vsg2_rest=0.4852
+ c2_off=3.28408e-12
+ c2_on=6.5971e-12
+ cp=1.2587e-11
+ pass_is=0.000570318
+ pass_vt=0.595057
+ pass_nut=0.0375984
+ pass_lambda=0.0221276
+ fd_is=4.70403e-06
+ fd_vt=0.627487
+ fd_nut=0.031302
+ ff_ratio=3.61162
+ isa=1.73865e-05
+ sink_a_max=1.96229e-05
+ sink_a_knee=0.106901
+ source_b_max=9.3766e-06
+ source_b_knee=0.100705
+ vsa_rest=0.15
+ vsb_rest=0.15
+ gmt=0.000407969
+ ka=0.00680608
+ ct=1.20029e-11
+ gda=3.55819
+ tau_da=5.00891e-07
+ ga_max=10
+ isb=8.46926e-06
+ gmb=0.000204695
+ cb=7.1797e-12
+ gdb=1.76188
+ tau_db=4.13878e-07
