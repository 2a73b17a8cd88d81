.subckt electrode site pin noisy=0
rseries site layer 10k noisy={noisy}
cdouble layer pin 10n
rdouble layer pin 10meg noisy={noisy}
.ends electrode
