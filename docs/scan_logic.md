# Scan control logic and the scan C-elements

Cells `apscan_scelem_after_1` (paper Fig. 6a) and `apscan_scelem_before_1`
(Fig. 6b): a Martin C-element with a scan control logic (SCL) in front of it.
Schematics: `xschem/apscan_scelem_{after,before}_1.sch`; check:
`tests/test_scan_logic.py` (switch level, `apscan/switch.py`, run on the CDL
that xschem netlists).

Ports (CDL order): `A B SI SC[2] SC[1] SC[0] Z VDD VSS`. xschem prints the
bracketed names unchanged (`SC[2]`).

## Function (paper Table 2)

| SC[2:0] | a  | b  | use              |
|---------|----|----|------------------|
| 000     | A  | B  | function         |
| 001     | 0  | 1  | hold             |
| 010     | 1  | 0  | hold             |
| 011     | SI | SI | load (scan in)   |
| 100     | 0  | 0  | set Z = 0        |
| 101     | 0  | 1  | hold             |
| 110     | 1  | 0  | hold             |
| 111     | 1  | 1  | set Z = 1        |

Z is the C-element of (a, b): 00 -> 0, 11 -> 1, 01 / 10 hold.

## Minimised equations

    a = SC1·(SC0' + SC2 + SI) + SC2'·SC0'·A
    b = SC0·(SC1' + SC2 + SI) + SC2'·SC1'·B          (7 literals each)

Derivation of a (b is the mirror image, SC1 <-> SC0, A <-> B):

- SC1 = 1 (codes 010, 011, 110, 111): a = 1, SI, 1, 1. It is 1 unless
  SC0 = 1, SC2 = 0 and SI = 0, so this half is `SC1·(SC0' + SC2 + SI)`.
- SC1 = 0 (codes 000, 001, 100, 101): a = A, 0, 0, 0, i.e. `SC1'·SC2'·SC0'·A`.
- SC1' drops out of the second term: with SC1 = 1 and SC0 = 0 the first term
  is already 1 (SC0' = 1), so `SC2'·SC0'·A` may also be true there without
  changing a. The term shrinks from 4 to 3 literals.

The CMOS gates make the complements, an = a' and bn = b':

    an = (SC1' + SC0·SC2'·SI') · (SC2 + SC0 + A')
    bn = (SC0' + SC1·SC2'·SI') · (SC2 + SC1 + B')

## Transistor networks (30 devices; the paper has 32)

SC_INV: three inverters SC[i] -> sci_n (N 0.52u / P 0.78u), 6 devices.

CTRL pull-down (NMOS 0.74u), conducts when a = 1 (an) or b = 1 (bn):

    an --[SC1]--+              +--[SC0]-- bn
                |              |
                +------ m -----+
                        |
       +---------+------+-----+---------+
    [sc0_n]   [sc1_n]      [SC2]       [SI]        (parallel, m to VSS)
       |         |            |          |
      VSS       VSS          VSS        VSS

    an --[sc2_n]-- k1 --[sc0_n]-- k2 --[A]-- VSS
    bn --[sc2_n]-- k3 --[sc1_n]-- k4 --[B]-- VSS

CTRL pull-up (PMOS 1.24u; a PMOS conducts when its gate is 0):

    VDD --[SI]-- q1 --[SC2]-- q           (shared chain: q = VDD when SI = SC2 = 0)
    ma = VDD --[SC1]--  |  q --[sc0_n]--  (ma is high when SC1' + SC0·SC2'·SI')
    mb = VDD --[SC0]--  |  q --[sc1_n]--  (mb is high when SC0' + SC1·SC2'·SI')
    an = ma --( [sc2_n] | [sc0_n] | [A] )     (parallel: SC2 + SC0 + A')
    bn = mb --( [sc2_n] | [sc1_n] | [B] )     (parallel: SC2 + SC1 + B')

Unshared, the two 7-literal gates would need 2 × 14 = 28 CTRL devices; sharing
saves 4 (two pull-down legs SC2, SI and the two devices of the SI-SC2 chain):
CTRL = 12 N + 12 P = 24, plus SC_INV 6 = 30.

### Why the sharing is safe

- Node m: an reaches m only through SC1 (SC1 = 1), so m's leg sc1_n is then
  off and an sees `sc0_n | SC2 | SI` as it should. Likewise bn reaches m only
  with SC0 = 1, so the sc0_n leg is off for it. The extra legs belong to the
  other output and never help the wrong one.
- The sneak path an-[SC1]-m-[SC0]-bn conducts only when SC1 = SC0 = 1
  (codes 011 and 111). There a = b (SI,SI or 1,1), so an and bn are driven to
  the same value by both networks: joining them shorts nothing. Through the
  sneak path, bn cannot reach an's series leg (it needs sc0_n = 1, i.e. SC0 = 0).
- Node q: ma takes q only with SC0 = 1 and mb only with SC1 = 1, so q joins ma
  and mb only at SC1 = SC0 = 1 again (a = b). ma cannot get VDD through mb's
  device SC0 (it needs SC0 = 0 while ma-q needs SC0 = 1), and symmetrically.

The test checks all 64 input combinations: an, bn equal the complements of
Table 2 and no node of SC_INV + CTRL is ever X (driven both ways).

## Hazards between hold codes

Algorithm 1 moves SC by one bit at a time (Hamming distance 1), e.g.
101 <-> 001 with (a, b) = (0, 1) throughout. No glitch on a: SC1 = 0 kills its
first term and SC0' = 0 kills its second; the toggling SC2 appears in neither
killing literal. In the transistors, an's pull-down is held off by the SC1
device (an-m) and the sc0_n device (A leg), and its pull-up (ma via SC1' = 1,
then sc0_n = 0) stays on, whatever SC2 and sc2_n do. For b, SC0 = 1 and SC1' = 1
hold the first term: bn's pull-down bn-m-sc1_n stays on and mb is cut off from
VDD (SC0 = 1 and sc1_n = 1 are both off). 110 <-> 010 is the mirror image.

The test drives the toggling bit SC[i] and its inverted net sci_n separately
in all four combinations (the skew of the SC_INV inverter: every device then
sees its gate either old or new) for each of the 52 one-bit changes that keep
Table 2's (a, b) (hold <-> hold, 011 <-> 111 at SI = 1, 000 <-> its neighbours
where A, B already match) and requires an, bn constant with no X.
Changes between set and hold codes (100 -> 101, 101 -> 111) change one output
only, and the other one is held as above.

## Cells and device counts

| cell                     | structure                                | devices | paper |
|--------------------------|------------------------------------------|---------|-------|
| SCL (SC_INV + CTRL)      |                                          | 30      | 32    |
| `apscan_scelem_after_1`  | an, bn -> C-element -> zc -> inverter -> Z | 30 + 8 + 2 = 40 | 42 |
| `apscan_scelem_before_1` | an, bn -> inverters -> a, b -> C-element -> Z | 30 + 4 + 8 = 42 | 44 |

In the after cell the C-element stores zc = C(an, bn), the complement of C(a, b),
so Z = zc' = C(a, b). The C-element is apscan_celem_1's: stacks N 0.74u / P 1.24u,
output inverter N 0.74u / P 1.12u, keeper 0.15u. The after cell's output
inverter is N 0.74u / P 1.12u; the before cell's restoring inverters are
N 0.52u / P 0.78u.

Sizes: SC_INV is moderate (each output drives 4-6 gates, SC is quasi-static);
CTRL NMOS 0.74u is the kit inv_1 NMOS, for up to 3 in series; CTRL PMOS 1.24u
is the row's maximum because the pull-up has up to 4 in series
(VDD-SI-SC2-sc0_n-A); all L = 0.13u.

## Switch-level model (`apscan/switch.py`)

NMOS on at gate 1, PMOS at gate 0, maybe-on at X/Z. Node = the values it
reaches from VDD, VSS and the inputs: one value, X (both) or Z (none).
Devices narrower than 0.2 um (the keepers) are weak: a strong value overrides
a weak one, so the stack overwrites the keeper. `settle(devs, inputs, state)`
holds the given state nodes while the rest settles, then releases them and
iterates to a fixed point.
