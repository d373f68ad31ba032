Model records
=============

Written by ``make records`` (``model/records.py``) from the model bench's
parameters of the clean-clone CI run of 45a9b9f. Every figure here is a
model figure. The block runs were made at each corner's own supply, so the
supply record carries the model's equations for VDD beyond them. A point
outside 4.85 to 5.15 V in the 5.0 V range, or outside 3.201 to 3.399 V in
the 3.3 V range, is marked missed.

tt
--

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          4.9972    15.9         met
5          4.9952    15.9         met
10         4.9963    21.4         met
15         4.9942    22.9         met
20         4.9940    23.8         met
25         4.9943    20.8         met
30         4.9931    33.4         met
35         4.9913    33.9         met
40         4.9880    33.8         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     4.9937    26.8         met
1.71     4.9934    22.7         met
1.80     4.9941    24.0         met
1.89     4.9939    25.3         met
1.98     4.9947    26.6         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           0.494
3e+04           0.501
1e+05           0.648
3e+05           0.442
1e+06           0.672
3e+06           0.642
1e+07           2.242
==============  ========================

tt_3v3
------

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          3.3330    10.1         met
5          3.3313    11.0         met
10         3.3340    19.9         met
15         3.3324    19.9         met
20         3.3307    19.9         met
25         3.3309    22.8         met
30         3.3307    23.6         met
35         3.3291    23.6         met
40         3.3278    24.2         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     3.3308    19.9         met
1.71     3.3309    20.4         met
1.80     3.3306    19.9         met
1.89     3.3318    21.6         met
1.98     3.3328    23.1         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           0.684
3e+04           0.674
1e+05           0.821
3e+05           0.701
1e+06           0.736
3e+06           1.444
1e+07           0.248
==============  ========================

ss_cold
-------

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          4.9945    11.4         met
5          4.9944    15.8         met
10         4.9934    17.3         met
15         4.9925    19.9         met
20         4.9887    24.4         met
25         4.9855    31.7         met
30         4.9818    41.6         met
35         4.9802    45.9         met
40         4.9543    16.4         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     4.9887    23.1         met
1.71     4.9907    23.9         met
1.80     4.9935    26.3         met
1.89     4.9932    21.8         met
1.98     4.9938    20.6         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           2.491
3e+04           2.515
1e+05           2.624
3e+05           3.084
1e+06           1.695
3e+06           4.145
1e+07           5.079
==============  ========================

ss_cold_3v3
-----------

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          3.3326    10.4         met
5          3.3315    13.7         met
10         3.3304    14.8         met
15         3.3300    15.4         met
20         3.3298    21.7         met
25         3.3270    22.7         met
30         3.3244    27.1         met
35         3.3193    35.8         met
40         3.3164    45.5         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     3.3299    21.7         met
1.71     3.3294    17.3         met
1.80     3.3304    16.8         met
1.89     3.3305    17.8         met
1.98     3.3307    19.3         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           0.226
3e+04           0.202
1e+05           0.286
3e+05           0.053
1e+06           0.503
3e+06           0.869
1e+07           3.848
==============  ========================

ff_hot
------

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          5.0017    25.2         met
5          4.9999    24.9         met
10         4.9981    25.1         met
15         4.9964    25.3         met
20         4.9959    30.7         met
25         4.9957    31.6         met
30         4.9948    31.8         met
35         4.9944    32.7         met
40         4.9943    32.4         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     4.9942    24.4         met
1.71     4.9949    25.5         met
1.80     4.9954    27.2         met
1.89     4.9966    29.1         met
1.98     4.9951    30.1         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           0.925
3e+04           0.940
1e+05           0.971
3e+05           0.852
1e+06           2.423
3e+06           1.151
1e+07           10.681
==============  ========================

ff_hot_3v3
----------

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          3.3372    15.8         met
5          3.3341    16.7         met
10         3.3327    17.5         met
15         3.3315    18.6         met
20         3.3333    29.0         met
25         3.3333    29.2         met
30         3.3332    30.7         met
35         3.3321    30.9         met
40         3.3312    32.1         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     3.3317    22.3         met
1.71     3.3328    24.5         met
1.80     3.3341    26.7         met
1.89     3.3341    27.9         met
1.98     3.3331    28.9         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           0.869
3e+04           1.035
1e+05           1.341
3e+05           1.270
1e+06           1.216
3e+06           1.246
1e+07           8.615
==============  ========================
