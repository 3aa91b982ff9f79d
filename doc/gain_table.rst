Gain terms
==========

Typed out by scripts/gain_table.py from the gain_terms bench of `build/gain_terms`, on the
schematic, since the bench reads device operating points (the sign-off run with the drawn
blocks extracted gives the same gain within 0.01 dB). Each row splits the gain of side n
into the terms of G = (gm/I of MD) / (gm/I of M2) x ID / I2. Here r is the ratio of the gm/I
values, gmD/g'm is their product with ID/I2 and the composite's mirror ratio, the nodes term is
what the folding and output nodes add to it or take from it (with the folding nodes boosted it
is the level shift's share at the output), and the follower term is the two followers' gain.

The gain spans 25.726 to 26.159 dB over these 15 points, 0.433 dB peak to peak.

=======  =======  =======  =======  ======  ==========  ============  ==========  =============  =========  =======  =============
Corner   vdd (V)  gm/I MD  gm/I M2  r (dB)  ID/I2 (dB)  gmD/g'm (dB)  nodes (dB)  follower (dB)  gain (dB)  I2 (uA)  injector (uA)
=======  =======  =======  =======  ======  ==========  ============  ==========  =============  =========  =======  =============
tt       1.71     12.26    4.20     9.31    16.44       25.76         0.38        -0.14          26.000     17.99    5.95         
tt       1.80     12.37    4.19     9.40    16.42       25.81         0.39        -0.14          26.062     18.04    6.10         
tt       1.89     12.48    4.19     9.48    16.41       25.86         0.41        -0.14          26.122     18.09    6.24         
ss_cold  1.71     13.53    4.74     9.11    16.41       25.64         0.27        -0.15          25.761     17.87    5.43         
ss_cold  1.80     13.69    4.74     9.22    16.40       25.72         0.28        -0.15          25.852     17.92    5.72         
ss_cold  1.89     13.84    4.73     9.32    16.39       25.79         0.29        -0.15          25.935     17.97    5.92         
ss_hot   1.71     11.25    3.80     9.42    16.42       25.85         0.37        -0.15          26.072     17.94    6.23         
ss_hot   1.80     11.33    3.80     9.49    16.41       25.89         0.37        -0.15          26.116     17.98    6.37         
ss_hot   1.89     11.41    3.80     9.56    16.39       25.92         0.38        -0.15          26.159     18.03    6.50         
ff_cold  1.71     12.89    4.56     9.03    16.44       25.46         0.41        -0.14          25.726     18.07    5.60         
ff_cold  1.80     13.05    4.56     9.14    16.42       25.54         0.42        -0.14          25.818     18.12    5.79         
ff_cold  1.89     13.21    4.55     9.26    16.40       25.61         0.43        -0.14          25.907     18.17    5.96         
ff_hot   1.71     10.77    3.69     9.30    16.42       25.60         0.50        -0.14          25.962     18.17    6.31         
ff_hot   1.80     10.88    3.69     9.39    16.40       25.66         0.52        -0.14          26.032     18.21    6.45         
ff_hot   1.89     10.98    3.69     9.48    16.39       25.71         0.53        -0.14          26.096     18.26    6.59         
=======  =======  =======  =======  ======  ==========  ============  ==========  =============  =========  =======  =============
