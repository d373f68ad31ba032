Model records
=============

Written by ``make records`` (``model/records.py``) from the model bench's
parameters of the clean-clone CI run of commit 9aec035. Every figure here is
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
0          4.9965    15.4         met
5          4.9947    15.5         met
10         4.9960    21.2         met
15         4.9942    22.7         met
20         4.9942    23.9         met
25         4.9937    20.3         met
30         4.9937    32.8         met
35         4.9910    33.7         met
40         4.9881    35.0         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     4.9933    25.6         met
1.71     4.9936    22.1         met
1.80     4.9941    24.0         met
1.89     4.9942    24.6         met
1.98     4.9957    26.2         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           0.355
3e+04           0.356
1e+05           0.373
3e+05           0.264
1e+06           0.351
3e+06           0.413
1e+07           1.084
==============  ========================

ss_cold
-------

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          4.9950    14.5         met
5          4.9938    15.3         met
10         4.9936    21.2         met
15         4.9910    20.9         met
20         4.9882    24.4         met
25         4.9859    31.0         met
30         4.9809    40.9         met
35         4.9813    44.6         met
40         4.9495    8.2          met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     4.9886    24.4         met
1.71     4.9901    24.7         met
1.80     4.9929    25.5         met
1.89     4.9932    21.6         met
1.98     4.9935    22.7         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           2.750
3e+04           2.752
1e+05           2.831
3e+05           2.771
1e+06           3.124
3e+06           8.377
1e+07           5.133
==============  ========================

ff_hot
------

Output against load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ========  ===========  ======
load (uA)  mean (V)  ripple (mV)  status
=========  ========  ===========  ======
0          5.0005    24.4         met
5          4.9994    24.1         met
10         4.9976    24.4         met
15         4.9959    23.7         met
20         4.9961    30.3         met
25         4.9960    30.5         met
30         4.9951    32.1         met
35         4.9948    31.7         met
40         4.9946    31.3         met
=========  ========  ===========  ======

Output against supply
~~~~~~~~~~~~~~~~~~~~~

=======  ========  ===========  ======
VDD (V)  mean (V)  ripple (mV)  status
=======  ========  ===========  ======
1.62     4.9943    23.6         met
1.71     4.9947    25.8         met
1.80     4.9951    26.5         met
1.89     4.9961    28.4         met
1.98     4.9962    30.2         met
=======  ========  ===========  ======

Output component against supply frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================
frequency (Hz)  output component (mV pp)
==============  ========================
1e+04           1.361
3e+04           1.402
1e+05           1.287
3e+05           1.466
1e+06           2.330
3e+06           1.583
1e+07           1.730
==============  ========================
