use std::path::PathBuf;
use std::process::ExitCode;

use sfgeom::Kit;

fn usage() -> ExitCode {
    eprintln!("usage: sfcells build [--kit NAME] [--out DIR]");
    ExitCode::from(2)
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if arguments.first().map(String::as_str) != Some("build") {
        return usage();
    }
    let mut kit_name = "ihp-sg13g2".to_string();
    let mut out = PathBuf::from("build");
    let mut rest = arguments[1..].iter();
    while let Some(argument) = rest.next() {
        match (argument.as_str(), rest.next()) {
            ("--kit", Some(value)) => kit_name = value.clone(),
            ("--out", Some(value)) => out = PathBuf::from(value),
            _ => return usage(),
        }
    }

    let result = Kit::from_env(&kit_name).and_then(|kit| sfcells::build::build(&kit, &PathBuf::from("."), &out));
    match result {
        Ok(library) => {
            println!("sfcells: {} cells written under {}", library.cells.len(), out.display());
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("sfcells: {error:#}");
            ExitCode::FAILURE
        }
    }
}
