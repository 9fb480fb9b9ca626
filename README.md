# Arete-Linear

A 2.4 GHz low-noise amplifier for a Bluetooth receiver on IHP SG13G2 at 1.2 V.
(The full README with the results table follows the first whole sign-off run.)

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
