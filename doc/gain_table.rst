Gain terms
==========

Typed out by scripts/gain_table.py from the gain_terms bench of `build/gain_terms`, on the
schematic with the core drawn as in its layout (the extracted core gives the same gain within
0.01 dB), since the bench reads device operating points. Each row splits the gain of side n
into the terms of G = (gm/I of MD) / (gm/I of M2) x ID / I2. Here r is the ratio of the gm/I
values, gmD/g'm is their product with ID/I2 and the composite's mirror ratio, the loss is what
the output conductance and the folding node take from it, and the follower term is the two
followers' gain.

The gain spans 25.673 to 26.205 dB over these 15 points, 0.532 dB peak to peak.

=======  =======  =======  =======  ======  ==========  ============  =========  =============  =========  =======  =============
Corner   vdd (V)  gm/I MD  gm/I M2  r (dB)  ID/I2 (dB)  gmD/g'm (dB)  loss (dB)  follower (dB)  gain (dB)  I2 (uA)  injector (uA)
=======  =======  =======  =======  ======  ==========  ============  =========  =============  =========  =======  =============
tt       1.71     11.97    4.20     9.10    17.16       26.27         -0.05      -0.14          26.071     17.94    5.75         
tt       1.80     12.08    4.20     9.18    17.15       26.32         -0.04      -0.14          26.139     17.99    5.89         
tt       1.89     12.19    4.19     9.27    17.13       26.36         -0.02      -0.14          26.205     18.03    6.02         
ss_cold  1.71     13.19    4.75     8.88    17.14       26.13         -0.09      -0.15          25.896     17.81    5.28         
ss_cold  1.80     13.35    4.74     8.99    17.13       26.21         -0.07      -0.15          25.991     17.86    5.58         
ss_cold  1.89     13.50    4.74     9.09    17.11       26.28         -0.06      -0.15          26.078     17.91    5.77         
ss_hot   1.71     11.00    3.80     9.22    17.15       26.37         -0.19      -0.15          26.040     17.89    5.90         
ss_hot   1.80     11.08    3.80     9.29    17.13       26.41         -0.16      -0.15          26.102     17.94    6.03         
ss_hot   1.89     11.15    3.80     9.35    17.11       26.44         -0.13      -0.15          26.161     17.98    6.14         
ff_cold  1.71     12.55    4.56     8.79    17.16       25.94         -0.01      -0.14          25.789     18.01    5.51         
ff_cold  1.80     12.71    4.56     8.91    17.14       26.02         0.00       -0.14          25.887     18.07    5.69         
ff_cold  1.89     12.87    4.56     9.02    17.12       26.10         0.02       -0.14          25.982     18.12    5.85         
ff_hot   1.71     10.56    3.69     9.12    17.14       26.14         -0.32      -0.14          25.673     18.12    5.87         
ff_hot   1.80     10.65    3.69     9.20    17.12       26.19         -0.26      -0.14          25.785     18.17    5.99         
ff_hot   1.89     10.74    3.69     9.28    17.10       26.23         -0.21      -0.14          25.885     18.21    6.11         
=======  =======  =======  =======  ======  ==========  ============  =========  =============  =========  =======  =============
