Operating-point headroom
========================

Typed out by scripts/headroom_table.py from the op bench of `build/signoff/rebar.sim.op` (schematic,
estimated wire loads). Vds-Vdsat is the drain-source voltage less the saturation voltage
that the BSIM4 model reports, both as magnitudes.

The least margin at tt is 15 mV (bias_mf1).
The least margin at ss_cold is -104 mV (bias_mnc2).

======  =====================  ==========  =================  ===============  ======================  ==============
Device  Block                  ID tt (uA)  Vds-Vdsat tt (mV)  ID ss_cold (uA)  Vds-Vdsat ss_cold (mV)  gm/ID tt (1/V)
======  =====================  ==========  =================  ===============  ======================  ==============
MNC     rebar_bias             9.99        453                9.99             496                     18.9          
MN      rebar_bias             9.99        71                 9.99             104                     16.6          
MN2     rebar_bias             9.99        68                 9.92             21                      16.6          
MNC2    rebar_bias             9.99        189                9.92             -104                    18.8          
MP      rebar_bias             9.99        17                 9.92             60                      10.4          
MPC     rebar_bias             9.99        340                9.92             509                     11.7          
MF1     rebar_bias             2.61        15                 2.56             53                      9.7           
MFC1    rebar_bias             2.61        340                2.56             193                     11.2          
MF2     rebar_bias             2.61        15                 2.56             53                      9.7           
MFC2    rebar_bias             2.61        340                2.56             193                     11.2          
MNO     rebar_bias             4.99        87                 4.98             113                     16.6          
MNCO    rebar_bias             4.99        310                4.98             67                      20.1          
MPD     rebar_bias             4.99        84                 4.98             81                      5.0           
MO      rebar_bias             4.99        86                 4.98             78                      5.0           
MPDC    rebar_bias             4.99        383                4.98             569                     16.3          
MOC     rebar_bias             4.99        523                4.98             442                     16.2          
MBDC    rebar_bias             4.99        372                4.98             422                     23.7          
MBC     rebar_bias             9.99        396                9.96             66                      23.7          
MBD     rebar_bias             4.99        84                 4.98             98                      19.1          
MB      rebar_bias             9.99        84                 9.96             93                      19.1          
M1      rebar_bolo_bias        9.99        76                 9.96             80                      15.9          
M2      rebar_bolo_bias        9.99        276                9.96             469                     18.6          
M3      rebar_bolo_bias        20.00       96                 19.92            83                      16.0          
M4      rebar_bolo_bias        20.00       663                19.92            533                     18.9          
M5      rebar_bolo_bias        20.00       96                 19.92            83                      16.0          
M6      rebar_bolo_bias        20.00       663                19.92            533                     18.9          
MT      rebar_gain             251.86      18                 247.87           54                      10.5          
MTC     rebar_gain             251.86      295                247.87           82                      11.8          
MDN     rebar_gain             125.93      347                123.93           441                     12.2          
MDP     rebar_gain             125.93      347                123.93           441                     12.2          
MSN     rebar_gain             145.40      84                 144.20           115                     16.7          
MSP     rebar_gain             145.40      84                 144.20           115                     16.7          
MCN     rebar_gain             19.46       713                20.26            630                     18.6          
MCP     rebar_gain             19.46       713                20.26            630                     18.6          
MKB     rebar_gain             4.05        20                 4.01             58                      10.3          
MKBC    rebar_gain             4.05        583                4.01             427                     11.6          
MKD     rebar_gain             4.05        529                4.01             590                     21.5          
M2N     rebar_gain             23.63       499                24.65            408                     3.1           
M3N     rebar_gain             23.63       445                24.65            508                     16.2          
M4N     rebar_gain             23.72       676                24.59            373                     16.2          
M5N     rebar_gain             23.72       505                24.59            696                     12.0          
M1N     rebar_gain             23.50       152                24.22            100                     11.9          
MLN     rebar_gain             4.03        492                3.95             666                     7.9           
MKN     rebar_gain             4.03        420                3.95             238                     21.5          
M2P     rebar_gain             23.63       499                24.65            408                     3.1           
M3P     rebar_gain             23.63       445                24.65            508                     16.2          
M4P     rebar_gain             23.72       676                24.59            373                     16.2          
M5P     rebar_gain             23.72       505                24.59            696                     12.0          
M1P     rebar_gain             23.50       152                24.22            100                     11.9          
MLP     rebar_gain             4.03        492                3.95             666                     7.9           
MKP     rebar_gain             4.03        420                3.95             238                     21.5          
MB      rebar_follower (outp)  2.61        581                2.56             642                     12.7          
MT      rebar_follower (outp)  24.72       322                24.05            236                     12.7          
MS      rebar_follower (outp)  6.25        943                6.09             896                     12.7          
MI      rebar_follower (outp)  12.34       607                12.36            443                     25.3          
MF      rebar_follower (outp)  12.38       575                11.70            623                     25.3          
MPL     rebar_follower (outp)  12.34       398                12.36            585                     16.2          
MO      rebar_follower (outp)  18.62       430                17.79            405                     16.2          
MB      rebar_follower (outn)  2.61        581                2.56             642                     12.7          
MT      rebar_follower (outn)  24.72       322                24.05            236                     12.7          
MS      rebar_follower (outn)  6.25        943                6.09             896                     12.7          
MI      rebar_follower (outn)  12.34       607                12.36            443                     25.3          
MF      rebar_follower (outn)  12.38       575                11.70            623                     25.3          
MPL     rebar_follower (outn)  12.34       398                12.36            585                     16.2          
MO      rebar_follower (outn)  18.62       430                17.79            405                     16.2          
======  =====================  ==========  =================  ===============  ======================  ==============
