use std::path::PathBuf;
use std::process::ExitCode;

use sfgeom::Kit;

fn usage() -> ExitCode {
    eprintln!("usage: sfcells build [--kit NAME] [--out DIR]");
    eprintln!("       sfcells draw [--kit NAME] [--root DIR] [--out DIR] CELL ...");
    ExitCode::from(2)
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let Some(command) = arguments.first().cloned() else {
        return usage();
    };
    if command != "build" && command != "draw" {
        return usage();
    }
    let mut kit_name = "ihp-sg13g2".to_string();
    let mut out = PathBuf::from("build");
    let mut root = PathBuf::from(".");
    let mut cells = Vec::new();
    let mut rest = arguments[1..].iter();
    while let Some(argument) = rest.next() {
        if !argument.starts_with("--") && command == "draw" {
            cells.push(argument.clone());
            continue;
        }
        match (argument.as_str(), rest.next()) {
            ("--kit", Some(value)) => kit_name = value.clone(),
            ("--out", Some(value)) => out = PathBuf::from(value),
            ("--root", Some(value)) if command == "draw" => root = PathBuf::from(value),
            _ => return usage(),
        }
    }
    if command == "draw" && cells.is_empty() {
        return usage();
    }

    let result = Kit::from_env(&kit_name).and_then(|kit| {
        if command == "build" {
            let library = sfcells::build::build(&kit, &root, &out)?;
            Ok(format!("{} cells written under {}", library.cells.len(), out.display()))
        } else {
            sfcells::build::draw(&kit, &root, &out, &cells)?;
            Ok(format!("{} drawn under {}", cells.join(", "), out.join("gds").display()))
        }
    });
    match result {
        Ok(message) => {
            println!("sfcells: {message}");
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("sfcells: {error:#}");
            ExitCode::FAILURE
        }
    }
}
