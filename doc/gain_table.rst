Gain terms
==========

Typed out by scripts/gain_table.py from the gain_terms bench of `build/gain_terms`, on the
schematic with the core drawn as in its layout (the extracted core gives the same gain within
0.01 dB), since the bench reads device operating points. Each row splits the gain of side n
into the terms of G = (gm/I of MD) / (gm/I of M2) x ID / I2. Here r is the ratio of the gm/I
values, gmD/g'm is their product with ID/I2 and the composite's mirror ratio, the loss is what
the output conductance and the folding node take from it, and the follower term is the two
followers' gain.

The gain spans 25.622 to 26.147 dB over these 15 points, 0.525 dB peak to peak.

=======  =======  =======  =======  ======  ==========  ============  =========  =============  =========  =======  =============
Corner   vdd (V)  gm/I MD  gm/I M2  r (dB)  ID/I2 (dB)  gmD/g'm (dB)  loss (dB)  follower (dB)  gain (dB)  I2 (uA)  injector (uA)
=======  =======  =======  =======  ======  ==========  ============  =========  =============  =========  =======  =============
tt       1.71     11.97    4.18     9.13    17.07       26.20         -0.05      -0.14          26.014     18.14    5.96         
tt       1.80     12.08    4.18     9.22    17.05       26.25         -0.03      -0.14          26.081     18.19    6.10         
tt       1.89     12.19    4.18     9.30    17.03       26.30         -0.02      -0.14          26.147     18.24    6.23         
ss_cold  1.71     13.19    4.72     8.92    17.04       26.07         -0.08      -0.15          25.840     18.02    5.49         
ss_cold  1.80     13.35    4.72     9.03    17.03       26.15         -0.07      -0.15          25.935     18.07    5.78         
ss_cold  1.89     13.50    4.72     9.13    17.01       26.22         -0.06      -0.15          26.021     18.12    5.98         
ss_hot   1.71     11.00    3.79     9.26    17.05       26.31         -0.18      -0.15          25.988     18.09    6.11         
ss_hot   1.80     11.08    3.79     9.33    17.03       26.35         -0.15      -0.15          26.049     18.14    6.23         
ss_hot   1.89     11.15    3.78     9.39    17.01       26.38         -0.13      -0.15          26.107     18.18    6.35         
ff_cold  1.71     12.55    4.55     8.82    17.06       25.88         -0.01      -0.14          25.730     18.22    5.71         
ff_cold  1.80     12.71    4.54     8.94    17.05       25.96         0.01       -0.14          25.827     18.27    5.89         
ff_cold  1.89     12.87    4.54     9.05    17.03       26.03         0.02       -0.14          25.922     18.32    6.05         
ff_hot   1.71     10.56    3.68     9.15    17.05       26.08         -0.32      -0.14          25.622     18.31    6.07         
ff_hot   1.80     10.65    3.68     9.23    17.03       26.13         -0.26      -0.14          25.732     18.36    6.19         
ff_hot   1.89     10.75    3.68     9.31    17.01       26.17         -0.20      -0.14          25.832     18.41    6.31         
=======  =======  =======  =======  ======  ==========  ============  =========  =============  =========  =======  =============
