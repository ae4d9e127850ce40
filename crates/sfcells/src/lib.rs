pub mod build;
pub mod cells;
pub mod devices;
pub mod frame;
pub mod rows;
pub mod schematic;
pub mod tech;
