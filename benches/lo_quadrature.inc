* Edges are tanh-shaped with the slope of an 80 ps ramp at mid-supply, as are the
* clock and the ripple. A pulse source puts a breakpoint at both corners of every
* edge, and ngspice cuts its step tenfold after each one.
BLOIP loip_s 0 v={vdd/2}*(1 + tanh({lo_sharpness}*sin({two_pi*lo_frequency}*(time - ({lo_edge/2})))))
BLOIN loin_s 0 v={vdd/2}*(1 - tanh({lo_sharpness}*sin({two_pi*lo_frequency}*(time - ({lo_edge/2})))))
BLOQP loqp_s 0 v={vdd/2}*(1 + tanh({lo_sharpness}*sin({two_pi*lo_frequency}*(time - ({lo_edge/2 + 0.25/lo_frequency})))))
BLOQN loqn_s 0 v={vdd/2}*(1 - tanh({lo_sharpness}*sin({two_pi*lo_frequency}*(time - ({lo_edge/2 + 0.25/lo_frequency})))))
RLOIP loip_s loip 50
RLOIN loin_s loin 50
RLOQP loqp_s loqp 50
RLOQN loqn_s loqn 50
