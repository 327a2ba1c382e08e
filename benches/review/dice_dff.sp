* Schematic DICE flip-flops for the review probes

* size the devices
.param l_mos=0.13u
.param w_clock_n=0.74u w_clock_p=1.12u
.param w_data_n=0.74u w_data_p=1.12u
.param w_write_n=0.5u w_write_p=0.5u
.param w_master_n=0.3u w_master_p=0.5u
.param w_transfer_n=0.5u w_transfer_p=0.5u
.param w_slave_n=0.3u w_slave_p=0.5u
.param w_out_n=0.74u w_out_p=1.12u

.subckt inverter out in vdd vss wn={w_clock_n} wp={w_clock_p}
Xp out in vdd vdd sg13_lv_pmos w={wp} l={l_mos}
Xn out in vss vss sg13_lv_nmos w={wn} l={l_mos}
.ends

.subckt pass_gate a b gate_n gate_p vdd vss
Xn a gate_n b vss sg13_lv_nmos w={w_write_n} l={l_mos}
Xp a gate_p b vdd sg13_lv_pmos w={w_write_p} l={l_mos}
.ends

* Node x1 is pulled up by a PMOS gated by x4 and down by an NMOS gated by x2
.subckt dice_ring x1 x2 x3 x4 vdd vss wn={w_master_n} wp={w_master_p}
Xp1 x1 x4 vdd vdd sg13_lv_pmos w={wp} l={l_mos}
Xn1 x1 x2 vss vss sg13_lv_nmos w={wn} l={l_mos}
Xp2 x2 x1 vdd vdd sg13_lv_pmos w={wp} l={l_mos}
Xn2 x2 x3 vss vss sg13_lv_nmos w={wn} l={l_mos}
Xp3 x3 x2 vdd vdd sg13_lv_pmos w={wp} l={l_mos}
Xn3 x3 x4 vss vss sg13_lv_nmos w={wn} l={l_mos}
Xp4 x4 x3 vdd vdd sg13_lv_pmos w={wp} l={l_mos}
Xn4 x4 x1 vss vss sg13_lv_nmos w={wn} l={l_mos}
.ends

.subckt clocked_inverter out in clock_n clock_p vdd vss
Xp1 top in vdd vdd sg13_lv_pmos w={w_transfer_p} l={l_mos}
Xp2 out clock_p top vdd sg13_lv_pmos w={w_transfer_p} l={l_mos}
Xn2 out clock_n bottom vss sg13_lv_nmos w={w_transfer_n} l={l_mos}
Xn1 bottom in vss vss sg13_lv_nmos w={w_transfer_n} l={l_mos}
.ends

* Each switch stack takes one gate from each clock chain
.subckt clocked_inverter_split out in clock_n_a clock_p_a clock_n_b clock_p_b vdd vss
Xp1 top in vdd vdd sg13_lv_pmos w={w_transfer_p} l={l_mos}
Xp2 middle_p clock_p_a top vdd sg13_lv_pmos w={w_transfer_p} l={l_mos}
Xp3 out clock_p_b middle_p vdd sg13_lv_pmos w={w_transfer_p} l={l_mos}
Xn3 out clock_n_b middle_n vss sg13_lv_nmos w={w_transfer_n} l={l_mos}
Xn2 middle_n clock_n_a bottom vss sg13_lv_nmos w={w_transfer_n} l={l_mos}
Xn1 bottom in vss vss sg13_lv_nmos w={w_transfer_n} l={l_mos}
.ends

* Q = D, the master is transparent while clk is low
.subckt dice_dff_base d clk q vdd vss
Xclock_b clkb clk vdd vss inverter
Xclock_bb clkbb clkb vdd vss inverter
Xdata_b db d vdd vss inverter wn={w_data_n} wp={w_data_p}
Xdata_p dp db vdd vss inverter wn={w_data_n} wp={w_data_p}

* write the master
Xwrite1 db m1 clkb clkbb vdd vss pass_gate
Xwrite2 dp m2 clkb clkbb vdd vss pass_gate
Xwrite3 db m3 clkb clkbb vdd vss pass_gate
Xwrite4 dp m4 clkb clkbb vdd vss pass_gate
Xmaster m1 m2 m3 m4 vdd vss dice_ring wn={w_master_n} wp={w_master_p}

* transfer to the slave
Xtransfer1 s1 m1 clkbb clkb vdd vss clocked_inverter
Xtransfer2 s2 m2 clkbb clkb vdd vss clocked_inverter
Xtransfer3 s3 m3 clkbb clkb vdd vss clocked_inverter
Xtransfer4 s4 m4 clkbb clkb vdd vss clocked_inverter
Xslave s1 s2 s3 s4 vdd vss dice_ring wn={w_slave_n} wp={w_slave_p}

* The clocked inverters leave the complement in the slave, so Q is driven from s2
Xout q s2 vdd vss inverter wn={w_out_n} wp={w_out_p}
.ends

* Two clock chains, every write path in series through one switch of each
.subckt dice_dff_split d clk q vdd vss
Xclock_b_a clkb_a clk vdd vss inverter
Xclock_bb_a clkbb_a clkb_a vdd vss inverter
Xclock_b_b clkb_b clk vdd vss inverter
Xclock_bb_b clkbb_b clkb_b vdd vss inverter
Xdata_b db d vdd vss inverter wn={w_data_n} wp={w_data_p}
Xdata_p dp db vdd vss inverter wn={w_data_n} wp={w_data_p}

* write the master
Xwrite1a db w1 clkb_a clkbb_a vdd vss pass_gate
Xwrite1b w1 m1 clkb_b clkbb_b vdd vss pass_gate
Xwrite2a dp w2 clkb_a clkbb_a vdd vss pass_gate
Xwrite2b w2 m2 clkb_b clkbb_b vdd vss pass_gate
Xwrite3a db w3 clkb_a clkbb_a vdd vss pass_gate
Xwrite3b w3 m3 clkb_b clkbb_b vdd vss pass_gate
Xwrite4a dp w4 clkb_a clkbb_a vdd vss pass_gate
Xwrite4b w4 m4 clkb_b clkbb_b vdd vss pass_gate
Xmaster m1 m2 m3 m4 vdd vss dice_ring wn={w_master_n} wp={w_master_p}

* transfer to the slave
Xtransfer1 s1 m1 clkbb_a clkb_a clkbb_b clkb_b vdd vss clocked_inverter_split
Xtransfer2 s2 m2 clkbb_a clkb_a clkbb_b clkb_b vdd vss clocked_inverter_split
Xtransfer3 s3 m3 clkbb_a clkb_a clkbb_b clkb_b vdd vss clocked_inverter_split
Xtransfer4 s4 m4 clkbb_a clkb_a clkbb_b clkb_b vdd vss clocked_inverter_split
Xslave s1 s2 s3 s4 vdd vss dice_ring wn={w_slave_n} wp={w_slave_p}

Xout q s2 vdd vss inverter wn={w_out_n} wp={w_out_p}
.ends
