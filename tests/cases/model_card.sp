.model kagbioamp_card kagbioamp (c1=4.322800e-10 c2=4.005310e-12 cx=9.690000e-15 pr_current=5.608167e-11 pr_voltage=2.086512e-01 pr_skew=1.992493e-01 gm=1.140579e-04 ro=1.860495e+07 co=2.235780e-12 cin=7.019364e-12 fp2=6.932240e+06 ig=-1.890525e-11 sw=5.613699e-16 kf=1.581955e-12 af=1.000003e+00 g1=-1.398688e+00 g2=7.733115e-01 g3=1.617545e+00 swing_high=4.442525e-01 swing_low=3.319649e-01 knee_high=2.489512e-02 knee_low=1.436561e-02 clamp=9.606198e+00 gcm=2.257245e-05 fcm=5.940229e+05 sense_tau=6.834908e-03 rectify_level=4.583296e-03 rectify_voltage=2.861974e-01 idd=1.742116e-05 vbias=3.386310e-01)
