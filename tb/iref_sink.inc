* ----------------------------------------------------------------------------
* iref_sink.inc    cascoded NMOS bias sink on the iref pin
* ----------------------------------------------------------------------------

* The ideal reference Iref stays at the top level, so that a deck can set it
* by the parameter iref or alter it. Rsink holds the cascode gates about
* 0.15 V above the mirror gates, so the sink needs about 0.3 V on the pin.

* ----------------------------------------------------------------------------
* Reference and mirror
* ----------------------------------------------------------------------------

Iref        0             sink_gate     {iref}
XRsink      sink_gate     sink_base     0             rppd w=0.5e-6 l=29e-6 b=0
XMsink_cin  sink_base     sink_gate     sink_in_mid   0    sg13_lv_nmos w=8u l=0.5u ng=1
XMsink_in   sink_in_mid   sink_base     0             0    sg13_lv_nmos w=4u l=2u ng=1
XMsink_out  sink_out_mid  sink_base     0             0    sg13_lv_nmos w=4u l=2u ng=1
XMsink_cout iref          sink_gate     sink_out_mid  0    sg13_lv_nmos w=8u l=0.5u ng=1

* ----------------------------------------------------------------------------
* Pin and bias line
* ----------------------------------------------------------------------------

* 2 pF for the pin, its pad and the bias line to the core. With 0.5 pF the
* solver stalled on iref at ff_cold in the edge testbench.
Cref        iref          0             2p
