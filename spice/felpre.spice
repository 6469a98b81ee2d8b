* ==========================================================================
*  felpre.spice      charge preamplifier top level
* ==========================================================================
* inp's feedback network closes on outn, so v(outp, outn) = (Cs/Cf) v(sp, sn)

.subckt felpre vdd vss inp inn outp outn vcm sel_4p rst_fb
xopen  vdd vss inp inn outp outn outp outn vboot vboot vcm sel_4p rst_fb  felpre_open
.ends felpre

* --------------------------------------------------------------------------
*  Whole circuit, core outputs apart
* --------------------------------------------------------------------------
* drvp and drvn are the core's outputs, loadp and loadn the nets that they
* drive (CMFB sense, feedback, DC paths, wiring). bootdrv is the vboot
* buffer's output and bootload the net that it drives (its own sense input and
* every well on vboot). felpre joins each pair, and the loop benches break them.

.subckt felpre_open vdd vss inp inn drvp drvn loadp loadn bootdrv bootload vcm sel_4p rst_fb

* core and bias
xcore  vdd vss inp inn drvp drvn loadp loadn vcm ibp ibpc ibn ibnc  felpre_core
xbias  vdd vss vcm ibp ibpc ibn ibnc vbpr bootdrv bootload  felpre_bias

* feedback networks
xfbp   vdd vss inp loadn bootload sel_4p rst_fb         felpre_feedback
xfbn   vdd vss inn loadp bootload sel_4p rst_fb         felpre_feedback

* DC paths
xprp   vdd vss inp loadn bootload vbpr rst_fb           felpre_pseudores
xprn   vdd vss inn loadp bootload vbpr rst_fb           felpre_pseudores

* wire loads
* Input runs are kept short and shielded, so their estimates are the smallest.
cwinp   inp   vss   8f
cwinn   inn   vss   8f
cwxp    inp   loadn 2f
cwxn    inn   loadp 2f
cwoutp  loadp vss   25f
cwoutn  loadn vss   25f
cwibp   ibp   vss   15f
cwibpc  ibpc  vss   15f
cwibn   ibn   vss   15f
cwibnc  ibnc  vss   15f
cwvbpr  vbpr  vss   20f
cwsel   sel_4p vss  20f
cwrst   rst_fb vss  20f

.ends felpre_open
