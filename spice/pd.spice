* pd: early/late phase detector from two sense-amplifier flip-flops
*
* Every input passes through the same NAND2 and inverter, and every gated net drives one clock
* pin and one data pin, so the gating adds no offset. Two dummy saff instances load db and p0
* with the clock pin that d and n0 carry. With en low the clocks stay low and both flip-flops
* are cleared (early = late = 0, a tie).

.subckt pd d db n0 p0 en early late vdd vss

* matched gating (NAND2 x4: its mismatch sets much of the timing offset)
xnand_d d en vss vss vdd vdd d_n sky130_fd_sc_hd__nand2_4
xinv_d d_n vss vss vdd vdd d_g sky130_fd_sc_hd__inv_8
xnand_db db en vss vss vdd vdd db_n sky130_fd_sc_hd__nand2_4
xinv_db db_n vss vss vdd vdd db_g sky130_fd_sc_hd__inv_8
xnand_n0 n0 en vss vss vdd vdd n0_n sky130_fd_sc_hd__nand2_4
xinv_n0 n0_n vss vss vdd vdd n0_g sky130_fd_sc_hd__inv_8
xnand_p0 p0 en vss vss vdd vdd p0_n sky130_fd_sc_hd__nand2_4
xinv_p0 p0_n vss vss vdd vdd p0_g sky130_fd_sc_hd__inv_8
xinv_rst en vss vss vdd vdd rst sky130_fd_sc_hd__inv_1

* early: N0 samples D (1 when D rose first)
xearly n0_g d_g db_g rst early early_b vdd vss saff

* late: D samples N0 (1 when N0 rose first)
xlate d_g n0_g p0_g rst late late_b vdd vss saff

* clock-pin dummies on db and p0, held in reset. Their inputs are parked apart: with equal
* inputs the latch would sit at its balance point, which a simulation never leaves.
xdummy_db db_g vdd vss vdd dummy_db_q dummy_db_qb vdd vss saff
xdummy_p0 p0_g vdd vss vdd dummy_p0_q dummy_p0_qb vdd vss saff

.ends pd
