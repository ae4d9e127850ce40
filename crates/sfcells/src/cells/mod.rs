pub mod frame_cells;
pub mod inverter;
pub mod output_stage;
