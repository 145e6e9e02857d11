PFD mismatch between the ref and meas paths
===========================================

Any difference in delay between the ref and meas paths reads as skew. The
``pfd`` bench now prints ``zero_width_ps``, the up width less the dn width in
its zero-skew cycle (cycle 5, after cycles at -200, -50 and -5 ps), and the
``pfd_zero_width`` row judges its sigma over 60 samples at the typical corner
against the plan's 1 ps.

On the schematic, ``signoff sim signoff/ankjit.toml pfd --corner tt`` reads
1.25 ps over 60 samples (-2.37 to +3.05 ps), so the row is not met. The
timing rows and the power are unchanged (0.346 mW of vddd at the typical
corner).

Where the mismatch comes from
-----------------------------

We switched off the mismatch of every device but one group at a time, in a
scratch deck that runs only zero-skew cycles with a 25 ps maximum step
(30 samples, about 5 s each). With every group on, that deck reads 1.13 ps.

==========================================  =============  ==================
Group                                       Sigma alone    Owner
==========================================  =============  ==================
output stage (pfd_drive)                    0.51 ps        pfd output stage
slave clock devices (xnc, xpc)              0.43 ps        flip-flop
master clear devices (xnr, xpr)             0.45 ps        flip-flop
clock stage (pfd_inv4 on refck, measck)     0.41 ps        input path
slave set devices (xnm, xpm)                0.34 ps        flip-flop
input stage (pfd_inbuf)                     0.29 ps        input path
master clock devices, slave hold devices    0.04 ps each   flip-flop
inverters, latches and delay chain          0.03 ps        pfd
clear gates and their driver                0.01 ps        pfd
==========================================  =============  ==================

The input path carries about a fifth of the variance. Without any mismatch
there, the same deck would still read about 1.0 ps, so the input path alone
cannot bring the row within 1 ps.

Attempts on the input path
--------------------------

Sigmas from the scratch deck, 30 samples with the same seeds.

==========================================================  =========
Change                                                      Sigma
==========================================================  =========
first cut                                                   1.13 ps
clock stage 3.36/0.3 and 6.72/0.3, input stage doubled      1.06 ps
input stage doubled alone                                   1.21 ps
input stage 6.72/0.6 and 13.44/0.6                          1.31 ps
the same with a clock stage of 2.37/0.21 and 4.75/0.21      1.22 ps
clock stage at half strength (1.68/0.3, 3.36/0.3)           2.33 ps
clock stage at 3.36/0.6 and 6.72/0.6                        1.49 ps
clock stage at twice the strength (3.36/0.15, 6.72/0.15)    1.44 ps
slave xnc at 6.72/0.15                                      1.67 ps
slave xnc at 6.72/0.3                                       1.54 ps
slave keeper xpc at 0.42/0.6                                1.10 ps
==========================================================  =========

The clock edge rate matters more than the area. A slower clock edge doubled
the sigma, with the same sign in every sample, and a faster one also raised
it, so the flip-flops' mismatch is read through the clock edge and the first
cut sits near its best rate.

The one change that helped in the scratch deck (1.13 to 1.06 ps) keeps that
rate with four times the clock-stage area. On the bench itself
(``signoff sim signoff/ankjit.toml pfd --corner tt``, 60 samples, schematic)
it read 1.31 ps against 1.25 ps for the first cut, and it raised the pfd's
vddd power at the typical corner from 0.346 to 0.392 mW against a 0.3 mW
budget. It was not kept, and the pfd is unchanged. Differences of a few
hundredths of a picosecond in the 30-sample scratch deck do not carry over
to the bench's 60 samples, which start from cycles at other skews.

To meet 1 ps, the output stage and the flip-flops' set, clear and clock
devices need more area at the same edge rates, which belongs to the owner of
the pfd's output stage.
