Gain terms
==========

Typed out by scripts/gain_table.py from the gain_terms bench of `build/gain_terms`, on the
schematic with the core drawn as in its layout (the extracted core gives the same gain within
0.01 dB), since the bench reads device operating points. Each row splits the gain of side n
into the terms of G = (gm/I of MD) / (gm/I of M2) x ID / I2. Here r is the ratio of the gm/I
values, gmD/g'm is their product with ID/I2 and the composite's mirror ratio, the loss is what
the output conductance and the folding node take from it, and the follower term is the two
followers' gain.

The gain spans 25.636 to 26.296 dB over these 15 points, 0.660 dB peak to peak.

=======  =======  =======  =======  ======  ==========  ============  =========  =============  =========  =======  =============
Corner   vdd (V)  gm/I MD  gm/I M2  r (dB)  ID/I2 (dB)  gmD/g'm (dB)  loss (dB)  follower (dB)  gain (dB)  I2 (uA)  injector (uA)
=======  =======  =======  =======  ======  ==========  ============  =========  =============  =========  =======  =============
tt       1.71     12.06    4.20     9.15    16.95       26.11         0.01       -0.14          25.975     17.88    5.19         
tt       1.80     12.17    4.20     9.24    16.93       26.16         0.03       -0.14          26.044     17.93    5.30         
tt       1.89     12.29    4.20     9.32    16.91       26.21         0.05       -0.14          26.111     17.97    5.39         
ss_cold  1.71     13.86    4.75     9.30    16.93       26.34         -0.04      -0.15          26.154     17.76    4.84         
ss_cold  1.80     14.00    4.75     9.40    16.91       26.40         -0.03      -0.15          26.226     17.81    4.98         
ss_cold  1.89     14.14    4.74     9.49    16.89       26.46         -0.02      -0.15          26.296     17.86    5.09         
ss_hot   1.71     10.95    3.81     9.16    16.95       26.12         -0.16      -0.15          25.807     17.81    5.52         
ss_hot   1.80     11.04    3.81     9.24    16.92       26.15         -0.12      -0.15          25.886     17.87    5.64         
ss_hot   1.89     11.12    3.81     9.31    16.90       26.19         -0.08      -0.15          25.959     17.91    5.73         
ff_cold  1.71     13.23    4.57     9.24    16.95       26.18         0.06       -0.14          26.098     17.96    4.82         
ff_cold  1.80     13.39    4.57     9.35    16.93       26.24         0.07       -0.14          26.181     18.00    4.94         
ff_cold  1.89     13.54    4.56     9.45    16.91       26.31         0.09       -0.14          26.262     18.05    5.05         
ff_hot   1.71     10.53    3.70     9.08    16.95       25.91         -0.14      -0.14          25.636     18.03    5.57         
ff_hot   1.80     10.63    3.70     9.17    16.93       25.96         -0.09      -0.14          25.736     18.08    5.67         
ff_hot   1.89     10.73    3.70     9.25    16.91       26.01         -0.04      -0.14          25.827     18.12    5.77         
=======  =======  =======  =======  ======  ==========  ============  =========  =============  =========  =======  =============
