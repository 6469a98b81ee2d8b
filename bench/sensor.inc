* ==========================================================================
*  sensor.inc      sensor network of felpre's inputs
* ==========================================================================
* Shared by the closed-loop benches, the function bench and the model's
* decks. The bench drives sp_src and sn_src.

rsp   sp_src sp 1k
rsn   sn_src sn 1k
csp   sp  inp 1p
csn   sn  inn 1p
cpp   inp 0   0.5p
cpn   inn 0   0.5p
