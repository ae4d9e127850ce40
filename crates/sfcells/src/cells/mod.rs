pub mod frame_cells;
pub mod logic;
pub mod output_stage;
pub mod register;
