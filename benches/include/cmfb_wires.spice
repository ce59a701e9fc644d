* ==============================================================================
* cmfb_wires.spice -- CMFB wire loads for benches of the schematic cmfb
* ==============================================================================
* The channel takes these from the drawn core's extraction. The including deck
* names the CMFB instance xcmfb, with its control node on cmfbs.
cwcmfb   cmfbs       0  5f
cwcmoutp outp        0  3f
cwcmoutn outn        0  3f
cwcrlp   xcmfb.crlp  0  2f
cwcrln   xcmfb.crln  0  2f
cwcrtp   xcmfb.crtp  0  1f
cwcrtn   xcmfb.crtn  0  1f
