# Long narrow pfet stops the ss corner

The bias start-up pull-up was first drawn as two pfet_01v8 of W=0.42 L=20. At ss, -40 C the operating point of the bias stopped with "Fatal: Pclm = -0.00102272 is not positive" from the BSIM4 parameter check, so no analysis ran. The kit bin for that geometry gives a negative Pclm at the ss corner alone. A one-device check at ss showed that W=0.55 L=20 (and W=0.42 at L up to 16) loads without error.

Both pull-up devices are now W=0.55 L=20. The bias then runs at tt, ss and ff (a scratch operating point, and bias_start at every corner with 1 us and 1 ms ramps).
