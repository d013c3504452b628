* ----------------------------------------------------------------------------
* set_reset_latch.sp  Cross-coupled inverters with parallel set and reset pull-downs
* ----------------------------------------------------------------------------
.subckt set_reset_latch set1 set2 set3 set4 reset1 reset2 reset3 reset4
+ clear_n q qb vdd vss

* ----------------------------------------------------------------------------
* cross-coupled pair
* ----------------------------------------------------------------------------
* A set reaches q through one more inverter than a reset does. The strong q
* pull-up makes up that inverter, so the high phase stays within 50 +-2 %.
Nqp   q        qb       vdd      vdd  pmos_lvt  l=20n  nfin=4   ; fast q rise, matched to the reset
Nqn   q        qb       vss      vss  nmos_lvt  l=20n  nfin=1   ; keeper only
Nqbp  qb       q        vdd      vdd  pmos_lvt  l=20n  nfin=2   ; raises qb within one reset pulse
Nqbn  qb       q        vss      vss  nmos_lvt  l=20n  nfin=1   ; keeper only

* ----------------------------------------------------------------------------
* set pull-downs on qb
* ----------------------------------------------------------------------------
Ns1   qb       set1     vss      vss  nmos_lvt  l=20n  nfin=5   ; beats the qb pull-up
Ns2   qb       set2     vss      vss  nmos_lvt  l=20n  nfin=5   ; beats the qb pull-up
Ns3   qb       set3     vss      vss  nmos_lvt  l=20n  nfin=5   ; beats the qb pull-up
Ns4   qb       set4     vss      vss  nmos_lvt  l=20n  nfin=5   ; beats the qb pull-up

* ----------------------------------------------------------------------------
* reset pull-downs on q
* ----------------------------------------------------------------------------
Nr1   q        reset1   vss      vss  nmos_lvt  l=20n  nfin=5   ; beats the q pull-up, sets the fall delay
Nr2   q        reset2   vss      vss  nmos_lvt  l=20n  nfin=5   ; beats the q pull-up, sets the fall delay
Nr3   q        reset3   vss      vss  nmos_lvt  l=20n  nfin=5   ; beats the q pull-up, sets the fall delay
Nr4   q        reset4   vss      vss  nmos_lvt  l=20n  nfin=5   ; beats the q pull-up, sets the fall delay

* ----------------------------------------------------------------------------
* clear
* ----------------------------------------------------------------------------
Nclp  clear    clear_n  vdd      vdd  pmos_lvt  l=20n  nfin=1   ; static control
Ncln  clear    clear_n  vss      vss  nmos_lvt  l=20n  nfin=1   ; static control
Ncq   q        clear    vss      vss  nmos_lvt  l=20n  nfin=4   ; holds q low against the q pull-up
Ncqb  qb       clear_n  vdd      vdd  pmos_lvt  l=20n  nfin=2   ; holds qb high

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_clear        clear     vss {0.15f*cap_scale*wire_scale}
.ends set_reset_latch
