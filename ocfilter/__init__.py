"""ocfilter: tunable class-AB dynamic-translinear low-pass filter IP on SKY130 at 1.2 V."""
