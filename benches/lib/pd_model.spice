* pd_model: pinned photodiode behind the pixel's transfer gate (bench only)
.subckt pd_model PD VSS QIN RESTORE
.param q_e = 1.602176634e-19
* pinned at 0.8 V, 22.9 fF, full at 100 ke-
.param v_pin = 0.8
.param c_pd = 22.89e-15
.param n_full_ke = 100
* Empty, it holds 2 fF up to 1.4 V and then almost nothing. The step takes the gate's coupling
* when TX falls; without it that charge would push the photodiode below its pin and be counted.
.param v_step = 1.4
.param c_step = 2e-15
.param c_depl = 0.02e-15
* volts per ke- in each region
.param s_pd = '1000*q_e/c_pd'
.param s_step = '1000*q_e/c_step'
.param s_depl = '1000*q_e/c_depl'
.param n_step = '-(v_step - v_pin)/s_step'
* smooth corners, 20 e-
.param w_ke = 0.02

* restore in 2 ns
.param g_restore = '1000*q_e/2n'

* packet input: the integral of the current into QIN, in electrons
Vqin QIN VSS 0
Fin VSS ne Vqin 1

* state in ke-: electrons above 0, the empty photodiode's depletion below
* The 1e15 Ohm only defines the state at DC. The operating point leaves the depletion charge in
* place (about 7 ke- up to 1.4 V), so every bench flushes the photodiode before its first read.
Cne ne VSS '1000*q_e'
Rne ne VSS 1e15

* RESTORE at 1 V empties the state to zero electrons, uncounted. Benches pulse it after the read
* and before the flush opens TX, so that the flush, not the restore, sets where the exposure starts:
* the transfer gate's fall leaves the photodiode where its coupling puts it.
Brestore ne VSS I = 'g_restore*min(max(V(RESTORE), 0), 1)*V(ne)'

* electrons gathered from QIN, ke-
Fgather VSS gathered Vqin 1
Cgather gathered VSS '1000*q_e'
Rgather gathered VSS 1e15

* terminal: current into PD takes electrons out
* The transfer gate keeps emitting from an empty photodiode in sub-threshold after a transfer, so
* a read depends on how long TX ran before it unless the exposure starts from a restore.
Vport PD pdi 0
Fout ne VSS Vport 1

* voltage of the state, slope changes at 0, n_step and n_full; past full the off gate spills
Bpd pdi VSS V = 'v_pin - s_pd*V(ne)
+ + (s_step - s_pd)*(0.5*(-V(ne) + abs(V(ne))) + w_ke*ln(1 + exp(-abs(V(ne))/w_ke)))
+ + (s_depl - s_step)*(0.5*(n_step - V(ne) + abs(n_step - V(ne))) + w_ke*ln(1 + exp(-abs(n_step - V(ne))/w_ke)))
+ - (s_depl - s_pd)*(0.5*(V(ne) - n_full_ke + abs(V(ne) - n_full_ke)) + w_ke*ln(1 + exp(-abs(V(ne) - n_full_ke)/w_ke)))'
.ends pd_model
