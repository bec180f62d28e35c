* Fully differential folded-cascode OTA with switched-capacitor CMFB

.subckt ota_fc inp inn outp outn vcm ibias ph1 ph1b ph2 ph2b vdd vss
xcore inp inn outp outn cmc ibias vdd vss ota_fc_core
xcmfb outp outn cmc ibias vcm ph1 ph1b ph2 ph2b vdd vss ota_fc_cmfb
.ends ota_fc

* amplifier; cmc sets the NMOS sinks, ibias is also the CMFB's sink reference
.subckt ota_fc_core inp inn outp outn cmc ibias vdd vss

* bias input: ibias into diode
XM0 ibias ibias vss vss sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* tail: 10 x ibias, gm/ID 10
XMT tail ibias vss vss sg13_hv_nmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u

* input pair: gm/ID 15 at 10 uA for gm and offset
XM1 fn inp tail vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2 fp inn tail vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* folding sources: tail/2 + 8 uA, gm/ID 7.5 to keep their noise low
XMP1 fp vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP2 fn vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* PMOS cascodes: 8 uA, gm/ID 13.5, fold pole far above GBW
XMPC1 outp vbpc fp vdd sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMPC2 outn vbpc fn vdd sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* NMOS cascodes: 8 uA, gm/ID 15
XMNC1 outp vbnc np vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMNC2 outn vbnc nn vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* sinks under CMFB: gm/ID 10, same density as XM0, so cmc rests near ibias
XMN1 np cmc vss vss sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMN2 nn cmc vss vss sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* folding-source gate: 2 uA at the density of XMP1
XMB1 vbp ibias vss vss sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMB2 vbp vbp vdd vdd sg13_hv_pmos w=4.44u l=2u ng=1 as=1.51p ad=1.51p ps=9.56u pd=9.56u

* PMOS cascode gate: 1 uA into a narrow diode, about 0.3 V across XMP1
XMB3 vbpc ibias vss vss sg13_hv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB4 vbpc vbpc vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS cascode gate: 1 uA into a narrow diode, about 0.3 V across XMN1
XMB5 vbnc vbp vdd vdd sg13_hv_pmos w=2.22u l=2u ng=1 as=0.755p ad=0.755p ps=5.12u pd=5.12u
XMB6 vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cmc keeper: the SC CMFB leaves cmc without a DC path, so a replica-biased
* weak-inversion NMOS ties it to ibias (about 1 Gohm, >> 10 Mohm of the SC banks)
XMB7A vk7 vbp vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB7B vk vbp vk7 vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKD vk vk ibias vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMK cmc vk ibias vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota_fc_core

* SC CMFB: two banks, one senses while the other is charged to vcm - vref
.subckt ota_fc_cmfb outp outn cmc vref vcm ph1 ph1b ph2 ph2b vdd vss

* permanent sense, 2 x 96 fF
XCCP cmc outp cap_cmim w=8u l=8u
XCCN cmc outn cap_cmim w=8u l=8u

* bank A senses in phi1, bank B in phi2
xbanka outp outn cmc vref vcm ph1 ph1b ph2 ph2b vdd vss ota_fc_bank
xbankb outp outn cmc vref vcm ph2 ph2b ph1 ph1b vdd vss ota_fc_bank
.ends ota_fc_cmfb

* one bank: senses in phase s, is charged to vcm - vref in phase r
.subckt ota_fc_bank outp outn cmc vref vcm s sb r rb vdd vss
XCSP tp bp cap_cmim w=8u l=8u
XCSN tn bn cap_cmim w=8u l=8u

* output side, transmission gates for the 0.7-2.6 V swing
xsop outp bp s sb vdd vss ota_fc_tg
xson outn bn s sb vdd vss ota_fc_tg
xsrp vcm bp r rb vdd vss ota_fc_tg
xsrn vcm bn r rb vdd vss ota_fc_tg

* control side stays near 0.7 V: NMOS only
XMSP cmc s tp vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSN cmc s tn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRP vref r tp vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN vref r tn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota_fc_bank

.subckt ota_fc_tg a b g gb vdd vss
XMN a g b vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP a gb b vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota_fc_tg
