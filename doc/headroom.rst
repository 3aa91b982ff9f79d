Operating-point headroom
========================

Typed out by scripts/headroom_table.py from the op bench of `build/op` (schematic,
estimated wire loads). Vds-Vdsat is the drain-source voltage less the saturation voltage
that the BSIM4 model reports, both as magnitudes.

The least margin at tt is 65 mV (gbias_mpt).
The least margin at ss_cold is 53 mV (gbias_mt).
The least margin at ss_hot is 68 mV (gbias_mnt).
The least margin at ff_cold is 61 mV (gbias_mpt).
The least margin at ff_hot is 50 mV (gbias_mptc).

=======  ======================  =========  =================
Corner   Input common mode (mV)  Tail (mV)  Folding node (mV)
=======  ======================  =========  =================
tt       199                     979        492              
ss_cold  508                     1355       570              
ss_hot   62                      844        483              
ff_cold  512                     1251       493              
ff_hot   63                      730        404              
=======  ======================  =========  =================

======  =====================  ==========  =================  ===============  ======================  ==============  =====================  ===============  ======================  ==============  =====================  ==============
Device  Block                  ID tt (uA)  Vds-Vdsat tt (mV)  ID ss_cold (uA)  Vds-Vdsat ss_cold (mV)  ID ss_hot (uA)  Vds-Vdsat ss_hot (mV)  ID ff_cold (uA)  Vds-Vdsat ff_cold (mV)  ID ff_hot (uA)  Vds-Vdsat ff_hot (mV)  gm/ID tt (1/V)
======  =====================  ==========  =================  ===============  ======================  ==============  =====================  ===============  ======================  ==============  =====================  ==============
MNC     rebar_bias             9.99        421                9.99             462                     9.99            366                    9.99             468                     9.99            374                    20.9          
MN      rebar_bias             9.99        98                 9.99             128                     9.99            112                    9.99             83                      9.99            64                     16.7          
MN2     rebar_bias             9.99        99                 9.99             126                     9.99            111                    9.99             85                      9.99            68                     16.7          
MNC2    rebar_bias             9.99        478                9.99             181                     9.99            279                    9.99             687                     9.99            792                    20.9          
MP      rebar_bias             9.99        107                9.99             90                      9.99            115                    9.99             100                     9.99            120                    11.1          
MPC     rebar_bias             9.99        299                9.99             520                     9.99            267                    9.99             308                     9.99            56                     15.1          
MPB     rebar_bias             5.07        507                5.03             693                     5.03            495                    5.11             498                     5.12            299                    4.4           
MN3     rebar_bias             5.07        416                5.03             180                     5.03            223                    5.11             611                     5.12            660                    16.8          
MFS     rebar_bias             2.69        372                2.63             231                     2.65            187                    2.72             553                     2.75            517                    10.8          
MFD     rebar_bias             2.69        628                2.63             695                     2.65            603                    2.72             646                     2.75            554                    7.9           
MF1     rebar_bias             2.62        93                 2.58             76                      2.62            94                     2.61             92                      2.67            109                    10.4          
MFC1    rebar_bias             2.62        318                2.58             211                     2.62            132                    2.61             497                     2.67            424                    15.0          
MF2     rebar_bias             2.62        93                 2.58             76                      2.62            94                     2.61             92                      2.67            109                    10.4          
MFC2    rebar_bias             2.62        318                2.58             211                     2.62            132                    2.61             497                     2.67            424                    15.0          
MNO     rebar_bias             4.98        79                 4.97             80                      4.97            83                     4.99             73                      5.00            75                     16.6          
MNCO    rebar_bias             4.98        429                4.97             221                     4.97            256                    4.99             608                     5.00            650                    21.8          
MPD     rebar_bias             4.98        84                 4.97             81                      4.97            84                     4.99             80                      5.00            80                     5.0           
MO      rebar_bias             4.98        87                 4.96             78                      4.97            85                     4.99             85                      5.00            89                     5.0           
MPDC    rebar_bias             4.98        383                4.97             569                     4.97            354                    4.99             395                     5.00            180                    16.3          
MOC     rebar_bias             4.98        524                4.96             443                     4.97            388                    4.99             658                     5.00            606                    16.2          
MBDC    rebar_bias             4.98        372                4.96             422                     4.97            312                    4.99             422                     5.00            313                    23.7          
MBC     rebar_bias             9.96        398                9.93             70                      9.95            175                    9.99             626                     10.02           744                    23.7          
MBD     rebar_bias             4.98        83                 4.96             97                      4.97            98                     4.99             69                      5.00            69                     19.1          
MB      rebar_bias             9.96        84                 9.93             93                      9.95            97                     9.99             71                      10.01           73                     19.1          
M1      rebar_bolo_bias        9.96        76                 9.93             80                      9.95            68                     9.99             82                      10.02           66                     15.9          
M2      rebar_bolo_bias        9.96        276                9.93             469                     9.95            243                    9.99             292                     10.02           67                     18.6          
M3      rebar_bolo_bias        19.95       97                 19.84            66                      19.91           86                     19.99            98                      20.08           115                    16.0          
M4      rebar_bolo_bias        19.95       665                19.84            242                     19.91           585                    19.99            568                     20.08           927                    18.9          
M5      rebar_bolo_bias        19.95       97                 19.84            66                      19.91           86                     19.99            98                      20.08           115                    16.0          
M6      rebar_bolo_bias        19.95       665                19.84            242                     19.91           585                    19.99            568                     20.08           927                    18.9          
MDN     rebar_gain_core        119.50      340                118.21           659                     118.83          199                    120.08           621                     120.44          154                    12.4          
MDP     rebar_gain_core        119.50      340                118.21           659                     118.83          199                    120.08           621                     120.44          154                    12.4          
M2N     rebar_gain_core        18.04       729                17.87            648                     17.94           591                    18.17            859                     18.26           805                    4.2           
M2R     rebar_gain_core        18.00       568                17.89            735                     17.93           550                    18.09            568                     18.14           381                    4.2           
M2P     rebar_gain_core        18.04       729                17.87            648                     17.94           591                    18.17            859                     18.26           805                    4.2           
M3N     rebar_gain_core        18.04       430                17.87            491                     17.94           407                    18.17            448                     18.26           363                    17.5          
M4N     rebar_gain_core        18.20       813                17.89            545                     18.03           673                    18.43            963                     18.56           1097                   17.4          
M5N     rebar_gain_core        18.20       485                17.89            671                     18.03           463                    18.43            488                     18.56           278                    12.8          
M1N     rebar_gain_core        18.07       240                17.64            176                     17.93           247                    18.27            236                     18.58           308                    12.8          
M3P     rebar_gain_core        18.04       430                17.87            491                     17.94           407                    18.17            448                     18.26           363                    17.5          
M4P     rebar_gain_core        18.20       813                17.89            545                     18.03           673                    18.43            963                     18.56           1097                   17.4          
M5P     rebar_gain_core        18.20       485                17.89            671                     18.03           463                    18.43            488                     18.56           278                    12.8          
M1P     rebar_gain_core        18.07       240                17.64            176                     17.93           247                    18.27            236                     18.58           308                    12.8          
MNT     rebar_gain_bias        9.97        65                 9.96             67                      9.96            68                     9.97             61                      9.98            59                     16.5          
MNTC    rebar_gain_bias        9.97        757                9.96             498                     9.96            611                    9.97             913                     9.98            1033                   20.9          
MPT     rebar_gain_bias        9.97        65                 9.96             55                      9.96            68                     9.97             61                      9.98            72                     12.8          
MPTC    rebar_gain_bias        9.97        285                9.96             498                     9.96            244                    9.97             305                     9.98            50                     14.6          
MNTB    rebar_gain_bias        2.50        693                2.48             466                     2.49            548                    2.52             846                     2.53            931                    16.7          
MPTB    rebar_gain_bias        2.50        513                2.48             686                     2.49            492                    2.52             514                     2.53            319                    6.5           
MT      rebar_gain_bias        239.00      76                 236.42           53                      237.66          76                     240.16           73                      240.89          92                     12.9          
MTC     rebar_gain_bias        239.00      489                236.42           71                      237.66          507                    240.16           329                     240.89          776                    14.7          
MSN     rebar_gain_bias        130.11      188                129.07           260                     129.18          127                    131.02           236                     131.05          103                    16.9          
MSP     rebar_gain_bias        130.11      188                129.07           260                     129.18          127                    131.02           236                     131.05          103                    16.9          
MCN     rebar_gain_bias        16.70       706                16.29            620                     16.57           569                    16.90            843                     17.20           795                    21.8          
MCP     rebar_gain_bias        16.70       706                16.29            620                     16.57           569                    16.90            843                     17.20           795                    21.8          
MBN     rebar_gain_bias        1.37        891                1.33             1027                    1.36            840                    1.39             927                     1.42            739                    27.2          
MBP     rebar_gain_bias        1.37        891                1.33             1027                    1.36            840                    1.39             927                     1.42            739                    27.2          
MBLN    rebar_gain_bias        1.37        366                1.33             146                     1.36            252                    1.39             490                     1.42            600                    10.6          
MBLP    rebar_gain_bias        1.37        366                1.33             146                     1.36            252                    1.39             490                     1.42            600                    10.6          
MKB     rebar_gain_bias        4.05        108                4.03             88                      4.05            114                    4.05             104                     4.07            129                    11.0          
MKBC    rebar_gain_bias        4.05        550                4.03             438                     4.05            402                    4.05             694                     4.07            663                    15.0          
MKD     rebar_gain_bias        4.05        529                4.03             591                     4.05            494                    4.05             555                     4.07            458                    21.5          
MLN     rebar_gain_bias        1.36        395                1.34             578                     1.35            362                    1.37             410                     1.38            194                    16.3          
MKN     rebar_gain_bias        1.36        634                1.34             447                     1.35            498                    1.37             777                     1.38            830                    21.4          
MLP     rebar_gain_bias        1.36        395                1.34             578                     1.35            362                    1.37             410                     1.38            194                    16.3          
MKP     rebar_gain_bias        1.36        634                1.34             447                     1.35            498                    1.37             777                     1.38            830                    21.4          
MRS     rebar_gain_bias        18.00       495                17.89            302                     17.93           335                    18.09            658                     18.14           696                    16.8          
MAT     rebar_gain_bias        6.56        141                6.71             76                      6.61            135                    6.48             150                     6.37            212                    9.4           
MAA     rebar_gain_bias        3.28        453                3.35             416                     3.31            309                    3.24             588                     3.18            483                    14.6          
MAB     rebar_gain_bias        3.28        452                3.35             411                     3.31            300                    3.24             596                     3.18            497                    14.6          
MAM     rebar_gain_bias        3.28        556                3.35             616                     3.31            522                    3.24             583                     3.18            489                    8.3           
MAO     rebar_gain_bias        3.28        558                3.35             621                     3.31            531                    3.24             575                     3.18            475                    8.3           
MJN     rebar_gain_bias        6.10        272                5.43             368                     6.23            220                    5.96             311                     6.59            170                    18.8          
MJP     rebar_gain_bias        6.10        272                5.43             368                     6.23            220                    5.96             311                     6.59            170                    18.8          
MB      rebar_follower (outp)  2.62        581                2.58             643                     2.62            554                    2.61             602                     2.67            512                    12.7          
MT      rebar_follower (outp)  24.82       302                24.22            239                     24.65           161                    24.91            440                     25.44           364                    12.7          
MS      rebar_follower (outp)  6.27        919                6.14             901                     6.24            725                    6.29             1101                    6.41            929                    12.7          
MI      rebar_follower (outp)  12.36       626                12.45            437                     12.19           631                    12.47            632                     12.28           827                    25.3          
MF      rebar_follower (outp)  12.46       572                11.77            624                     12.46           510                    12.45            622                     13.16           510                    25.3          
MPL     rebar_follower (outp)  12.36       398                12.45            585                     12.19           365                    12.47            413                     12.28           193                    16.2          
MO      rebar_follower (outp)  18.74       452                17.90            398                     18.70           486                    18.74            423                     19.57           509                    16.2          
MB      rebar_follower (outn)  2.62        581                2.58             643                     2.62            554                    2.61             602                     2.67            512                    12.7          
MT      rebar_follower (outn)  24.82       302                24.22            239                     24.65           161                    24.91            440                     25.44           364                    12.7          
MS      rebar_follower (outn)  6.27        919                6.14             901                     6.24            725                    6.29             1101                    6.41            929                    12.7          
MI      rebar_follower (outn)  12.36       626                12.45            437                     12.19           631                    12.47            632                     12.28           827                    25.3          
MF      rebar_follower (outn)  12.46       572                11.77            624                     12.46           510                    12.45            622                     13.16           510                    25.3          
MPL     rebar_follower (outn)  12.36       398                12.45            585                     12.19           365                    12.47            413                     12.28           193                    16.2          
MO      rebar_follower (outn)  18.74       452                17.90            398                     18.70           486                    18.74            423                     19.57           509                    16.2          
======  =====================  ==========  =================  ===============  ======================  ==============  =====================  ===============  ======================  ==============  =====================  ==============
