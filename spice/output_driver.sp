* ----------------------------------------------------------------------------
* output_driver.sp  Two-flip-flop enable gate and tapered buffer
* ----------------------------------------------------------------------------
.subckt output_driver q enable ref_lost clk_out vdd vss

* ----------------------------------------------------------------------------
* local clock and clear
* ----------------------------------------------------------------------------
Nckp  clock_n         q           vdd             vdd  pmos_lvt  l=20n  nfin=1   ; small load on q
Nckn  clock_n         q           vss             vss  nmos_lvt  l=20n  nfin=1   ; small load on q
Ncdp  clock           clock_n     vdd             vdd  pmos_lvt  l=20n  nfin=2   ; eight transmission gates
Ncdn  clock           clock_n     vss             vss  nmos_lvt  l=20n  nfin=2   ; eight transmission gates
Nrlp  clear_n         ref_lost    vdd             vdd  pmos_lvt  l=20n  nfin=2   ; two flop masters and the output nand
Nrln  clear_n         ref_lost    vss             vss  nmos_lvt  l=20n  nfin=2   ; two flop masters and the output nand

* ----------------------------------------------------------------------------
* enable synchroniser, both stages on the falling edge of q
* ----------------------------------------------------------------------------
xsync1 enable       enable_first clock clock_n ref_lost clear_n vdd vss output_driver_flop
xsync2 enable_first enable_sync  clock clock_n ref_lost clear_n vdd vss output_driver_flop

* ----------------------------------------------------------------------------
* output gate
* ----------------------------------------------------------------------------
* q sits next to the output so that its edges see no stack charge.
Ng1p  out_n           q           vdd             vdd  pmos_lvt  l=20n  nfin=2   ; nand3 pull-up
Ng2p  out_n           enable_sync vdd             vdd  pmos_lvt  l=20n  nfin=1   ; static input
Ng3p  out_n           clear_n     vdd             vdd  pmos_lvt  l=20n  nfin=1   ; static input
Ng1n  out_n           q           mid1            vss  nmos_lvt  l=20n  nfin=3   ; stack of three
Ng2n  mid1            enable_sync mid2            vss  nmos_lvt  l=20n  nfin=3   ; stack of three
Ng3n  mid2            clear_n     vss             vss  nmos_lvt  l=20n  nfin=3   ; stack of three

* ----------------------------------------------------------------------------
* tapered buffer, 22 fF
* ----------------------------------------------------------------------------
Nb1p  stage1          out_n       vdd             vdd  pmos_lvt  l=20n  nfin=3   ; taper of about 2.5
Nb1n  stage1          out_n       vss             vss  nmos_lvt  l=20n  nfin=2   ; taper of about 2.5
Nb2p  stage2          stage1      vdd             vdd  pmos_lvt  l=20n  nfin=6   ; taper of about 2.5
Nb2n  stage2          stage1      vss             vss  nmos_lvt  l=20n  nfin=6   ; taper of about 2.5
Nb3p  clk_out         stage2      vdd             vdd  pmos_lvt  l=20n  nfin=18  ; 20 ps edges into 22 fF
Nb3n  clk_out         stage2      vss             vss  nmos_lvt  l=20n  nfin=16  ; 20 ps edges into 22 fF

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_clock_n         clock_n         vss {0.15f*cap_scale*wire_scale}
Cw_clock           clock           vss {0.15f*cap_scale*wire_scale}
Cw_clear_n         clear_n         vss {0.15f*cap_scale*wire_scale}
Cw_enable_first    enable_first    vss {0.15f*cap_scale*wire_scale}
Cw_enable_sync     enable_sync     vss {0.15f*cap_scale*wire_scale}
Cw_out_n           out_n           vss {0.15f*cap_scale*wire_scale}
Cw_mid1            mid1            vss {0.15f*cap_scale*wire_scale}
Cw_mid2            mid2            vss {0.15f*cap_scale*wire_scale}
Cw_stage1          stage1          vss {0.15f*cap_scale*wire_scale}
Cw_stage2          stage2          vss {0.15f*cap_scale*wire_scale}
.ends output_driver

* ----------------------------------------------------------------------------
* output_driver_flop  Falling-edge static flip-flop, asynchronous clear
* ----------------------------------------------------------------------------
* The master is transparent while clock is high and the slave while it is low.
* clear holds master_b high and the output low, so a release makes no edge of
* its own and the first high output waits for a falling clock edge.
.subckt output_driver_flop d out clock clock_n clear clear_n vdd vss

* master
Nm1n  master          clock       d               vss  nmos_lvt  l=20n  nfin=1   ; input gate
Nm1p  master          clock_n     d               vdd  pmos_lvt  l=20n  nfin=1   ; input gate
Nm2p  master_b        master      vdd             vdd  pmos_lvt  l=20n  nfin=1   ; nand pull-up
Nm3p  master_b        clear_n     vdd             vdd  pmos_lvt  l=20n  nfin=1   ; nand pull-up
Nm2n  master_b        master      master_stack    vss  nmos_lvt  l=20n  nfin=2   ; nand stack
Nm3n  master_stack    clear_n     vss             vss  nmos_lvt  l=20n  nfin=2   ; nand stack
Nm4p  master_feedback master_b    vdd             vdd  pmos_lvt  l=20n  nfin=1   ; feedback
Nm4n  master_feedback master_b    vss             vss  nmos_lvt  l=20n  nfin=1   ; feedback
Nm5n  master          clock_n     master_feedback vss  nmos_lvt  l=20n  nfin=1   ; feedback gate
Nm5p  master          clock       master_feedback vdd  pmos_lvt  l=20n  nfin=1   ; feedback gate

* slave
Ns1n  slave           clock_n     master_b        vss  nmos_lvt  l=20n  nfin=1   ; input gate
Ns1p  slave           clock       master_b        vdd  pmos_lvt  l=20n  nfin=1   ; input gate
Ns2p  slave_stack     slave       vdd             vdd  pmos_lvt  l=20n  nfin=2   ; nor stack
Ns3p  out             clear       slave_stack     vdd  pmos_lvt  l=20n  nfin=2   ; nor stack
Ns2n  out             slave       vss             vss  nmos_lvt  l=20n  nfin=1   ; nor pull-down
Ns3n  out             clear       vss             vss  nmos_lvt  l=20n  nfin=1   ; nor pull-down
Ns4p  slave_feedback  out         vdd             vdd  pmos_lvt  l=20n  nfin=1   ; feedback
Ns4n  slave_feedback  out         vss             vss  nmos_lvt  l=20n  nfin=1   ; feedback
Ns5n  slave           clock       slave_feedback  vss  nmos_lvt  l=20n  nfin=1   ; feedback gate
Ns5p  slave           clock_n     slave_feedback  vdd  pmos_lvt  l=20n  nfin=1   ; feedback gate

* wire loads
Cw_master          master          vss {0.15f*cap_scale*wire_scale}
Cw_master_b        master_b        vss {0.15f*cap_scale*wire_scale}
Cw_master_feedback master_feedback vss {0.15f*cap_scale*wire_scale}
Cw_master_stack    master_stack    vss {0.15f*cap_scale*wire_scale}
Cw_slave           slave           vss {0.15f*cap_scale*wire_scale}
Cw_slave_stack     slave_stack     vss {0.15f*cap_scale*wire_scale}
Cw_slave_feedback  slave_feedback  vss {0.15f*cap_scale*wire_scale}
.ends output_driver_flop
