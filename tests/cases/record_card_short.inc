* channel model fitted at tt
.param vdd=1.2
.model salta_va salta_channel_model
+ a0=214249
+ c_x=3.79418e-13
+ cf=2e-13
+ cin=1.99929e-11
+ f_low=0.0035268
+ idd_off=8.25722e-08
+ idd_on=5.47729e-05
+ noise_flicker=1.41758e-12
+ out_high=1.19184
+ out_low=0.00482965
+ p1=3.07833
+ p2=2.34596e+06
+ ref_ratio=0.199752
+ release_step=-9.5527e-05
+ tau_bias=1.72911e-06
+ tau_ref=1.57124e-07
+ v_pair=0.22843
