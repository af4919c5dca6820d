# The Weldry cell table: everything that varies per cell lives here, and every
# script (Magic, ngspice harness, Makefile via tclsh) reads it.
#   kind   comb | seq | tie
#   in     input pins in order; out: output pin
#   func   Verilog expression of the output (comb and tie cells)
#   kit    nearest sky130_fd_sc_hd cell (area, XOR and characterisation comparisons)
#   clock  the clock pin of sequential cells
#   held   why a present cell is held back from the Liberty and the blocks (absent: released)
#   nodes  inner nets a test names, each a li1 rectangle of its layout (.mag units); the
#          layout carries no label for them: a label read back from GDS becomes a pin
#   count  the device count its extracted netlist must have (total, p, n, gated by the
#          clock or by a local inverter of it): the request's 17/5 and 24/12
namespace eval we {
    variable celltable {
        we_inv_1    {kind comb in {A}               out Y  func {~A}                        kit inv_1}
        we_inv_2    {kind comb in {A}               out Y  func {~A}                        kit inv_2}
        we_buf_1    {kind comb in {A}               out Y  func {A}                         kit buf_1}
        we_buf_2    {kind comb in {A}               out Y  func {A}                         kit buf_2}
        we_tiehi_1  {kind tie  in {}                out HI func {1'b1}                      kit conb_1}
        we_tielo_1  {kind tie  in {}                out LO func {1'b0}                      kit conb_1}
        we_nand2_1  {kind comb in {A B}             out Y  func {~(A&B)}                    kit nand2_1}
        we_nand2_2  {kind comb in {A B}             out Y  func {~(A&B)}                    kit nand2_2}
        we_nand3_1  {kind comb in {A B C}           out Y  func {~(A&B&C)}                  kit nand3_1}
        we_nand3_2  {kind comb in {A B C}           out Y  func {~(A&B&C)}                  kit nand3_2}
        we_nor2_1   {kind comb in {A B}             out Y  func {~(A|B)}                    kit nor2_1}
        we_nor2_2   {kind comb in {A B}             out Y  func {~(A|B)}                    kit nor2_2}
        we_nor3_1   {kind comb in {A B C}           out Y  func {~(A|B|C)}                  kit nor3_1}
        we_nor3_2   {kind comb in {A B C}           out Y  func {~(A|B|C)}                  kit nor3_2}
        we_aoi21_1  {kind comb in {A1 A2 B1}        out Y  func {~((A1&A2)|B1)}             kit a21oi_1}
        we_aoi21_2  {kind comb in {A1 A2 B1}        out Y  func {~((A1&A2)|B1)}             kit a21oi_2}
        we_aoi22_1  {kind comb in {A1 A2 B1 B2}     out Y  func {~((A1&A2)|(B1&B2))}        kit a22oi_1}
        we_aoi22_2  {kind comb in {A1 A2 B1 B2}     out Y  func {~((A1&A2)|(B1&B2))}        kit a22oi_2}
        we_aoi211_1 {kind comb in {A1 A2 B1 C1}     out Y  func {~((A1&A2)|B1|C1)}          kit a211oi_1}
        we_aoi211_2 {kind comb in {A1 A2 B1 C1}     out Y  func {~((A1&A2)|B1|C1)}          kit a211oi_2}
        we_oai21_1  {kind comb in {A1 A2 B1}        out Y  func {~((A1|A2)&B1)}             kit o21ai_1}
        we_oai21_2  {kind comb in {A1 A2 B1}        out Y  func {~((A1|A2)&B1)}             kit o21ai_2}
        we_oai22_1  {kind comb in {A1 A2 B1 B2}     out Y  func {~((A1|A2)&(B1|B2))}        kit o22ai_1}
        we_oai22_2  {kind comb in {A1 A2 B1 B2}     out Y  func {~((A1|A2)&(B1|B2))}        kit o22ai_2}
        we_oai211_1 {kind comb in {A1 A2 B1 C1}     out Y  func {~((A1|A2)&B1&C1)}          kit o211ai_1}
        we_oai211_2 {kind comb in {A1 A2 B1 C1}     out Y  func {~((A1|A2)&B1&C1)}          kit o211ai_2}
        we_tspcff_1 {kind seq  in {D CLK}           out Q  func {D} clock CLK               kit dfxtp_1
                     nodes {ns {277 56 311 90}} count {total 17 p 8 n 9 clocked 5}}
        we_tgff_1   {kind seq  in {D CLK}           out Q  func {D} clock CLK               kit dfxtp_1
                     count {total 24 p 12 n 12 clocked 12}}
    }
    variable kitlib sky130_fd_sc_hd
    variable rails {VPWR VGND VPB VNB}
    variable corners {tt_025C_1v80 {model tt temp 25 vdd 1.80} ss_100C_1v60 {model ss temp 100 vdd 1.60}}

    proc cellnames {} { variable celltable; dict keys $celltable }
    proc known {cell} { variable celltable; dict exists $celltable $cell }
    proc cellinfo {cell key {default ""}} {
        variable celltable
        if {![dict exists $celltable $cell $key]} { return $default }
        dict get $celltable $cell $key
    }
    proc kitcell {cell} { variable kitlib; return ${kitlib}__[cellinfo $cell kit] }
    # A cell is "present" once its layout and schematic are committed.
    proc present {cell} {
        variable root
        expr {[file exists $root/cells/$cell.mag] && [file exists $root/schematics/$cell.spice]}
    }
    # Released: present and not held back.  A held cell (key "held", with the reason) goes
    # through every cell check but stays out of the Liberty, the blocks and the leak gate.
    proc released {cell} { expr {[present $cell] && [cellinfo $cell held] eq ""} }
    proc released_cells {} { lmap c [cellnames] { expr {[released $c] ? $c : [continue]} } }
    proc require_cell {cell} {
        if {![known $cell]} {
            error "unknown cell '$cell'; known cells: [cellnames]"
        }
        if {![present $cell]} {
            error "cell '$cell' is in the table but cells/$cell.mag or schematics/$cell.spice is missing"
        }
    }
}
