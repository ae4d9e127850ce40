pub mod frame_cells;
pub mod inverter;
