# Block interfaces

Every current below is positive into the pin named. Node voltages are at tt, 1.2 V, unless a range is given.
IB is the 8 uA standing bias of the input mirror. It is added to the mirror's diode and carried by every copy,
and the references that meet those copies carry it too, so it cancels at every comparator.

## Analog blocks

| Block | Port | Direction | Current | Node |
|---|---|---|---|---|
| pq_cmp, pq_coarse_cmp | X | input | net current, threshold 0 | held by the CC-II near 0.5 V (0.45 to 0.6 V at every corner) |
| pq_cmp, pq_coarse_cmp | OUT | output | | rail to rail, high for positive net current into X |
| pq_cmp, pq_coarse_cmp | IBIAS | input | 4 uA sourced into the pin | NMOS diode inside the comparator |
| pq_refbank | IREF | input | 16 uA sourced by the bench | NMOS diode |
| pq_refbank | RC1 RC2 RC3 | output | sources 16+IB, 32+IB, 48+IB uA | coarse X nodes |
| pq_refbank | RF1 RF2 RF3 | output | sinks 4+IB, 8+IB, 12+IB uA | fine X nodes |
| pq_refbank | ICAL | output | sources 52.24 uA while CALSEL is high, nothing otherwise | pq_inmirror ICAL |
| pq_refbank | IBIN | output | sources IB = 8 uA | pq_inmirror IBIN |
| pq_refbank | IDREF | output | sinks 16 uA | PMOS diode in pq_dac |
| pq_refbank | IBC1..IBC6 | output | sources 4 uA each | IBIAS of the three coarse comparators (pq_coarse_cmp) and the three fine ones (pq_cmp) |
| pq_refbank | IBRES | output | sources 4 uA | pq_resmirror IBIAS |
| pq_inmirror | IIN | input | 0 to 70 uA sourced by the detector | |
| pq_inmirror | ICAL | input | from pq_refbank | |
| pq_inmirror | CALSEL CALSELB | input | logic | CALSEL high: ICAL into the mirror, IIN into the dump diode |
| pq_inmirror | IBIN | input | IB, added to the diode | |
| pq_inmirror | OC1 OC2 OC3 | output | sinks I+IB each (I = IIN or ICAL) | coarse X nodes |
| pq_inmirror | ORES | output | sinks I+IB | residue node RES |
| pq_dac | IDREF | input | 16 uA sunk by pq_refbank | |
| pq_dac | B3 B3B B2 B2B | input | logic | B3 high: both 16 uA B3 cells into RES |
| pq_dac | T4..T0 | input | logic | trim code, mid code 16 is nominal |
| pq_dac | RES | output | sources 16*(2*B3+B2)*(84+T)/100 uA | the residue diode's drain, 0.3 to 0.7 V over the corners |
| pq_dac | DUMP | output | sources the cells not steered to RES | held near 0.5 V |
| pq_resmirror | RES | input | supplies I+IB-IDAC (the residue plus IB) and 4 uA of local standing current | diode drain, 150 to 200 mV below the coarse X nodes at ss_hot |
| pq_resmirror | RESS | input | none (MOS gates) | gate line of the diode and its copies, joined to RES in the parent |
| pq_resmirror | XF1 XF2 XF3 | output | source residue+IB each | fine X nodes |
| pq_resmirror | IBIAS | input | 4 uA from pq_refbank | |

## Logic to analog

pq_ctrl runs in ngspice through d_cosim. Its outputs pass sg13g2 stdcell buffers, simulated as
transistors, before they reach an analog block. The comparator outputs reach it through input bridges
that switch at VDD/2.
