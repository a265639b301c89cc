* Estimated wire loads of the nets between the macro's blocks (kit cparasitic, which follows the cap
* corner), for every deck that includes spice/capravo.sp while the top is not drawn and extracted:
* capravo.sp wires the blocks only, as the top's LVS schematic must (signoff's LVS refuses a cparasitic).
* A deck loads the nets inside its instance of the top by their flattened names, ngspice's X.NET for the
* net NET of instance X (the names that .save and .noise already use):
*   Xdut ... capravo_analog:  Xwires xdut.vbn xdut.vctb xdut.dck xdut.pck ibias 0 capravo_wires
*   Xdut ... capravo:         Xwires xdut.xana.vbn xdut.xana.vctb xdut.xana.dck xdut.xana.pck ibias 0 capravo_wires
*                             Xwlogic div8 0 capravo_logic_wires
* A short run with 100 fF on PCK gave the same figures from either place (doc/design-notes.md).

.subckt capravo_wires VBN VCTB DCK PCK IBIAS VSS
* VBN runs about 40 um from the core's reference diode to the bias block's floor, VCTB as far back into
* the core (about 0.1 fF/um with the fringe); IBIAS about 30 um from its pin into the core; DCK and PCK
* leave the core for the buffer and the prescaler over about 20 um.
XCw1 VBN   VSS cparasitic c=4f
XCw2 VCTB  VSS cparasitic c=4f
XCw3 DCK   VSS cparasitic c=2f
XCw4 PCK   VSS cparasitic c=2f
XCw5 IBIAS VSS cparasitic c=3f
.ends capravo_wires

.subckt capravo_logic_wires DIV8 VSS
* DIV8 runs about 30 um from the prescaler to the logic's input gate; ENL about 40 um from the switch
* to the logic's EN gates (in its block's load)
XCw5 DIV8 VSS cparasitic c=3f
.ends capravo_logic_wires
