* pd_model: bench-only model of a pinned photodiode behind the pixel's transfer gate.
* Ports: PD (the photodiode's terminal, the source of the pixel's TX transistor), VSS (ground),
*        QIN (packet input: a current pushed into QIN adds exactly its integral / q electrons).
* The specification's photodiode (architecture, "pd model"; design review R7):
* - pinned at 0.8 V: with N electrons it sits at V = 0.8 V - N q / C_PD, C_PD = 22.9 fF, so its
*   capacity of 100 ke- is reached at 0.1 V, where an off TX gate still holds them;
* - empty, it holds no electrons and its capacitance falls: 2 fF from 0.8 V to 1.4 V, then
*   C_DEPL = 0.02 fF. TX at 2.5 V draws it up into the near-zero region (its channel is near 1.8 V)
*   and so empties it completely. The 2 fF step takes the TX gate's coupling when TX falls back to
*   0 (about 0.5 fC through the gate's overlap): without it the coupling would push an empty
*   photodiode below its pin, and the model would count that charge as electrons;
* - past 100 ke- its capacitance falls to C_DEPL again: the next electrons pull PD below 0 V until
*   the off TX transistor conducts them over its barrier into fd (spill-over, as silicon does).
* Charge exactness: the state is the electron count itself, held on an internal capacitor, and
* PD's voltage is a function of it: the electrons that QIN adds leave only through PD.
* The state ne counts ke-: V(ne) = 1 V is 1000 electrons; ne < 0 is the empty photodiode's
* depletion (no electrons), ne = 100 is full. After a transfer an empty photodiode rests near
* 1.29 V (ne near -6.2); a packet first fills that depletion and all of it leaves through TX.
* Known limit (pd_model bench): the MOS transfer gate's own source-side overlap keeps emitting in
* sub-threshold from an empty photodiode, at about 30 e- per decade of time with TX high, so a
* packet row reads about 30 e- less than a dark row that follows earlier reads (lag of that size
* into the next reads): transfer within 0.5 % from about 6 ke- up, -3 % at 1 ke-.
.subckt pd_model PD VSS QIN
.param q_e = 1.602176634e-19
.param v_pin = 0.8
.param v_step = 1.4
.param n_full_ke = 100
.param c_pd = 22.89e-15
.param c_step = 2e-15
.param c_depl = 0.02e-15
* volts per ke- in each region, and the state where the 2 fF step ends (negative)
.param s_pd = '1000*q_e/c_pd'
.param s_step = '1000*q_e/c_step'
.param s_depl = '1000*q_e/c_depl'
.param n_step = '-(v_step - v_pin)/s_step'
* width of the smooth corners, in ke- (20 electrons)
.param w_ke = 0.02
* packet input: the bench's current flows through Vqin into VSS, and Fin adds it to the state
Vqin QIN VSS 0
Fin VSS ne Vqin 1
* electron state on 1000 q; 1e15 ohm defines it at DC (time constant 160 s): the operating point
* has the photodiode at its pin, still holding its depletion charge (about 7 ke- up to 1.4 V), so
* a bench flushes it (TX high with the reset on) before its first read, as the row's flush does
Cne ne VSS '1000*q_e'
Rne ne VSS 1e15
* the terminal: a source of the state's voltage; current into PD takes electrons out (Fout)
Vport PD pdi 0
Fout ne VSS Vport 1
* V(n) = v_pin - s_pd n, with slope changes at n = 0, n_step and n_full (smooth max(x, 0) each)
Bpd pdi VSS V = 'v_pin - s_pd*V(ne)
+ + (s_step - s_pd)*(0.5*(-V(ne) + abs(V(ne))) + w_ke*ln(1 + exp(-abs(V(ne))/w_ke)))
+ + (s_depl - s_step)*(0.5*(n_step - V(ne) + abs(n_step - V(ne))) + w_ke*ln(1 + exp(-abs(n_step - V(ne))/w_ke)))
+ - (s_depl - s_pd)*(0.5*(V(ne) - n_full_ke + abs(V(ne) - n_full_ke)) + w_ke*ln(1 + exp(-abs(V(ne) - n_full_ke)/w_ke)))'
.ends pd_model
