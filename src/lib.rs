//! etchphase: an adiabatic-logic cell library generator for IHP SG13G2.
//!
//! Modules, one concern each:
//!   geom      integer geometry: rectangles, paths, polygons, orientations, regions
//!   tech      SG13G2 layers and the kit's rule values (read from the kit's JSON)
//!   layout    cells, shapes, pins, instances; rule-sized contacts and vias
//!   template  the double-height adiabatic template (rails, wells, phase tracks)
//!   cells     the cell families (PFAL, physical cells) and their hand-written CDL
//!   assembly  rows and arrays of cells
//!   adder     the pipelined ripple-carry adder's description
//!   chain     the PFAL shift register's description, with its generator and pcg_ref
//!   block     a block placed and pre-wired by construction from a description (chain, adder)
//!   def       DEF output for assemblies
//!   drc       the tool's own fast rule checker
//!   gds, lef, cdl   the views
//!   damage    planted-fault recipes for the tests

pub mod adder;
pub mod assembly;
pub mod block;
pub mod chain;
pub mod cdl;
pub mod cells;
pub mod damage;
pub mod def;
pub mod drc;
pub mod gds;
pub mod geom;
pub mod layout;
pub mod lef;
pub mod tech;
pub mod template;
