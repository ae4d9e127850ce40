pub mod abut;
pub mod antenna;
pub mod gds;
pub mod geom;
pub mod kit;
pub mod kitlef;
pub mod layers;
pub mod lefout;
pub mod rules;

pub use geom::{Cell, Instance, Layer, Library, Orientation, Rect, Shape};
pub use kit::Kit;
