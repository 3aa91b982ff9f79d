Operating-point headroom
========================

Typed out by scripts/headroom_table.py from the op bench of `build/op` (schematic,
estimated wire loads). Vds-Vdsat is the drain-source voltage less the saturation voltage
that the BSIM4 model reports, both as magnitudes.

The least margin at tt is 76 mV (bolo_m1).
The least margin at ss_cold is 67 mV (bias_mbc).
The least margin at ss_hot is 68 mV (bolo_m1).
The least margin at ff_cold is 69 mV (bias_mbd).
The least margin at ff_hot is 55 mV (bias_mno).

======  =====================  ==========  =================  ===============  ======================  ==============  =====================  ===============  ======================  ==============  =====================  ==============
Device  Block                  ID tt (uA)  Vds-Vdsat tt (mV)  ID ss_cold (uA)  Vds-Vdsat ss_cold (mV)  ID ss_hot (uA)  Vds-Vdsat ss_hot (mV)  ID ff_cold (uA)  Vds-Vdsat ff_cold (mV)  ID ff_hot (uA)  Vds-Vdsat ff_hot (mV)  gm/ID tt (1/V)
======  =====================  ==========  =================  ===============  ======================  ==============  =====================  ===============  ======================  ==============  =====================  ==============
MNC     rebar_bias             9.99        438                9.99             481                     9.99            386                    9.99             483                     9.99            390                    21.0          
MN      rebar_bias             9.99        100                9.99             131                     9.99            114                    9.99             85                      9.99            66                     16.7          
MN2     rebar_bias             9.99        100                9.99             126                     9.99            111                    9.99             86                      9.99            68                     16.7          
MNC2    rebar_bias             9.99        379                9.99             72                      9.99            163                    9.99             603                     9.99            704                    21.0          
MP      rebar_bias             9.99        105                9.99             88                      9.99            113                    9.99             98                      9.99            118                    11.1          
MPC     rebar_bias             9.99        301                9.99             522                     9.99            268                    9.99             310                     9.99            58                     15.1          
MPB     rebar_bias             5.04        506                5.00             693                     5.01            495                    5.07             498                     5.08            299                    4.4           
MN3     rebar_bias             5.04        320                5.00             74                      5.01            111                    5.07             531                     5.08            576                    16.8          
MF1     rebar_bias             2.62        91                 2.57             74                      2.62            92                     2.61             90                      2.66            106                    10.4          
MFC1    rebar_bias             2.62        320                2.57             213                     2.62            134                    2.61             499                     2.66            427                    15.0          
MF2     rebar_bias             2.62        91                 2.57             74                      2.62            92                     2.61             90                      2.66            106                    10.4          
MFC2    rebar_bias             2.62        320                2.57             213                     2.62            134                    2.61             499                     2.66            427                    15.0          
MNO     rebar_bias             4.98        87                 4.98             113                     4.98            97                     4.99             74                      4.99            55                     16.7          
MNCO    rebar_bias             4.98        311                4.98             67                      4.98            112                    4.99             515                     4.99            569                    20.1          
MPD     rebar_bias             4.98        84                 4.98             81                      4.98            84                     4.99             80                      4.99            80                     5.0           
MO      rebar_bias             4.99        86                 4.98             78                      4.98            85                     4.99             85                      5.00            89                     5.0           
MPDC    rebar_bias             4.98        383                4.98             569                     4.98            354                    4.99             395                     4.99            180                    16.3          
MOC     rebar_bias             4.99        524                4.98             442                     4.98            387                    4.99             658                     5.00            607                    16.2          
MBDC    rebar_bias             4.99        372                4.98             422                     4.98            312                    4.99             422                     4.99            314                    23.7          
MBC     rebar_bias             9.97        397                9.95             67                      9.96            174                    9.99             626                     10.00           745                    23.7          
MBD     rebar_bias             4.99        84                 4.98             98                      4.98            99                     4.99             69                      4.99            69                     19.1          
MB      rebar_bias             9.97        84                 9.95             93                      9.96            97                     9.99             71                      10.00           73                     19.1          
M1      rebar_bolo_bias        9.97        76                 9.95             80                      9.96            68                     9.99             82                      10.00           66                     15.9          
M2      rebar_bolo_bias        9.97        276                9.95             469                     9.96            243                    9.99             292                     10.00           67                     18.6          
M3      rebar_bolo_bias        19.97       97                 19.91            83                      19.94           80                     20.00            111                     20.04           110                    16.0          
M4      rebar_bolo_bias        19.97       665                19.91            533                     19.94           452                    20.00            868                     20.04           795                    18.9          
M5      rebar_bolo_bias        19.97       97                 19.91            83                      19.94           80                     20.00            111                     20.04           110                    16.0          
M6      rebar_bolo_bias        19.97       665                19.91            533                     19.94           452                    20.00            868                     20.04           795                    18.9          
MDN     rebar_gain_core        125.90      312                124.73           406                     125.34          194                    126.42           407                     127.01          203                    12.2          
MDP     rebar_gain_core        125.90      312                124.73           406                     125.34          194                    126.42           407                     127.01          203                    12.2          
M2N     rebar_gain_core        17.93       732                17.76            650                     17.81           594                    18.05            862                     18.12           808                    4.2           
M2R     rebar_gain_core        17.93       568                17.84            735                     17.87           550                    18.00            568                     18.04           381                    4.2           
M2P     rebar_gain_core        17.93       732                17.76            650                     17.81           594                    18.05            862                     18.12           808                    4.2           
M3N     rebar_gain_core        17.93       430                17.76            491                     17.81           406                    18.05            447                     18.12           363                    17.5          
M4N     rebar_gain_core        18.09       816                17.79            547                     17.90           676                    18.30            966                     18.42           1100                   17.4          
M5N     rebar_gain_core        18.09       485                17.79            671                     17.90           462                    18.30            488                     18.42           278                    12.8          
M1N     rebar_gain_core        17.96       240                17.54            176                     17.80           246                    18.15            236                     18.44           308                    12.8          
M3P     rebar_gain_core        17.93       430                17.76            491                     17.81           406                    18.05            447                     18.12           363                    17.5          
M4P     rebar_gain_core        18.09       816                17.79            547                     17.90           676                    18.30            966                     18.42           1100                   17.4          
M5P     rebar_gain_core        18.09       485                17.79            671                     17.90           462                    18.30            488                     18.42           278                    12.8          
M1P     rebar_gain_core        17.96       240                17.54            176                     17.80           246                    18.15            236                     18.44           308                    12.8          
MT      rebar_gain_bias        251.80      106                249.46           82                      250.67          111                    252.84           101                     254.01          128                    11.2          
MTC     rebar_gain_bias        251.80      264                249.46           97                      250.67          128                    252.84           404                     254.01          438                    15.2          
MSN     rebar_gain_bias        137.20      119                136.08           150                     136.26          134                    138.15           103                     138.30          85                     16.8          
MSP     rebar_gain_bias        137.20      119                136.08           150                     136.26          134                    138.15           103                     138.30          85                     16.8          
MCN     rebar_gain_bias        16.59       677                16.19            623                     16.45           448                    16.78            893                     17.06           726                    21.4          
MCP     rebar_gain_bias        16.59       677                16.19            623                     16.45           448                    16.78            893                     17.06           726                    21.4          
MKB     rebar_gain_bias        4.05        106                4.03             86                      4.05            112                    4.05             102                     4.07            126                    11.0          
MKBC    rebar_gain_bias        4.05        552                4.03             439                     4.05            404                    4.05             696                     4.07            666                    15.0          
MKD     rebar_gain_bias        4.05        529                4.03             591                     4.05            494                    4.05             555                     4.07            458                    21.5          
MLN     rebar_gain_bias        1.36        395                1.34             578                     1.35            362                    1.37             410                     1.38            194                    16.3          
MKN     rebar_gain_bias        1.36        636                1.34             448                     1.35            500                    1.37             778                     1.38            832                    21.4          
MLP     rebar_gain_bias        1.36        395                1.34             578                     1.35            362                    1.37             410                     1.38            194                    16.3          
MKP     rebar_gain_bias        1.36        636                1.34             448                     1.35            500                    1.37             778                     1.38            832                    21.4          
MRS     rebar_gain_bias        17.93       398                17.84            194                     17.87           222                    18.00            577                     18.04           610                    16.9          
MAT     rebar_gain_bias        6.56        140                6.71             75                      6.61            134                    6.48             148                     6.37            210                    9.4           
MAA     rebar_gain_bias        3.28        455                3.35             418                     3.30            311                    3.24             590                     3.18            485                    14.6          
MAB     rebar_gain_bias        3.28        362                3.36             314                     3.31            185                    3.24             529                     3.19            410                    14.6          
MAM     rebar_gain_bias        3.28        556                3.35             616                     3.30            522                    3.24             583                     3.18            489                    8.3           
MAO     rebar_gain_bias        3.28        649                3.36             720                     3.31            647                    3.24             644                     3.19            564                    8.3           
MJN     rebar_gain_bias        5.30        224                4.84             283                     5.52            244                    5.05             202                     5.77            164                    19.4          
MJP     rebar_gain_bias        5.30        224                4.84             283                     5.52            244                    5.05             202                     5.77            164                    19.4          
MB      rebar_follower (outp)  2.62        581                2.57             643                     2.62            554                    2.61             602                     2.66            512                    12.7          
MT      rebar_follower (outp)  24.81       303                24.21            240                     24.65           163                    24.91            442                     25.43           366                    12.7          
MS      rebar_follower (outp)  6.27        921                6.13             903                     6.24            727                    6.29             1102                    6.41            931                    12.7          
MI      rebar_follower (outp)  12.35       625                12.45            436                     12.19           630                    12.46            631                     12.28           825                    25.3          
MF      rebar_follower (outp)  12.46       572                11.76            624                     12.46           510                    12.44            622                     13.15           510                    25.3          
MPL     rebar_follower (outp)  12.35       398                12.45            585                     12.19           365                    12.46            413                     12.28           193                    16.2          
MO      rebar_follower (outp)  18.73       451                17.90            397                     18.70           485                    18.73            421                     19.56           507                    16.2          
MB      rebar_follower (outn)  2.62        581                2.57             643                     2.62            554                    2.61             602                     2.66            512                    12.7          
MT      rebar_follower (outn)  24.81       303                24.21            240                     24.65           163                    24.91            442                     25.43           366                    12.7          
MS      rebar_follower (outn)  6.27        921                6.13             903                     6.24            727                    6.29             1102                    6.41            931                    12.7          
MI      rebar_follower (outn)  12.35       625                12.45            436                     12.19           630                    12.46            631                     12.28           825                    25.3          
MF      rebar_follower (outn)  12.46       572                11.76            624                     12.46           510                    12.44            622                     13.15           510                    25.3          
MPL     rebar_follower (outn)  12.35       398                12.45            585                     12.19           365                    12.46            413                     12.28           193                    16.2          
MO      rebar_follower (outn)  18.73       451                17.90            397                     18.70           485                    18.73            421                     19.56           507                    16.2          
======  =====================  ==========  =================  ===============  ======================  ==============  =====================  ===============  ======================  ==============  =====================  ==============
