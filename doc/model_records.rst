Model records
=============

Written by ``make records`` (``model/records.py``) from the model bench's
parameters of the clean-clone CI run of commit bbebbeb. Every figure here is
a model figure. The block runs were made at each corner's own supply, so the
supply record carries the model's equations for VDD beyond them. A point
outside 4.85 to 5.15 V is marked missed.

tt
--

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          4.9973    15.5         met
5          4.9947    15.5         met
10         4.9958    21.2         met
15         4.9943    22.6         met
20         4.9941    24.0         met
25         4.9941    20.5         met
30         4.9935    32.2         met
35         4.9908    33.4         met
40         4.9886    34.3         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     4.9931    25.4         met
1.71     4.9935    22.1         met
1.80     4.9941    23.9         met
1.89     4.9942    24.6         met
1.98     4.9956    26.2         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           0.325
3e+04           0.345
1e+05           0.257
3e+05           0.547
1e+06           0.445
3e+06           0.434
1e+07           2.613
==============  ========================

ss_cold
-------

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          4.9956    14.5         met
5          4.9936    15.2         met
10         4.9938    21.1         met
15         4.9907    22.3         met
20         4.9881    24.9         met
25         4.9858    31.1         met
30         4.9812    40.2         met
35         4.9809    44.6         met
40         4.9451    12.0         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     4.9879    24.9         met
1.71     4.9904    24.9         met
1.80     4.9929    25.2         met
1.89     4.9930    22.0         met
1.98     4.9936    22.7         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           2.792
3e+04           2.779
1e+05           2.719
3e+05           2.359
1e+06           2.684
3e+06           4.035
1e+07           3.106
==============  ========================

ff_hot
------

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          5.0021    24.4         met
5          4.9993    24.2         met
10         4.9973    24.3         met
15         4.9956    24.1         met
20         4.9961    30.0         met
25         4.9958    30.8         met
30         4.9949    32.2         met
35         4.9947    31.9         met
40         4.9944    31.3         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     4.9944    23.7         met
1.71     4.9948    25.9         met
1.80     4.9950    26.3         met
1.89     4.9961    28.4         met
1.98     4.9962    30.0         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           1.345
3e+04           1.272
1e+05           1.653
3e+05           1.461
1e+06           2.393
3e+06           1.318
1e+07           8.076
==============  ========================
