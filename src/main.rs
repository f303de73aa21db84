use anyhow::Result;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "ogrin", version, about = "Re-measures sky130_fd_sc_hd sequential cells with ngspice and writes Liberty")]
struct Cli {
    #[command(subcommand)]
    command: Commands,
}

#[derive(Subcommand)]
enum Commands {
    /// Characterise the cells and corners of a flow and write one Liberty file a corner
    Characterize {
        /// Flow file (TOML); the embedded CI flow when left out
        #[arg(long)]
        flow: Option<PathBuf>,
        /// Only these cells (short or full names)
        #[arg(long)]
        cell: Vec<String>,
        /// Only these corners
        #[arg(long)]
        corner: Vec<String>,
        /// Only these arcs (delay, setup, hold, pulse, capacitance, leakage, or FROM-TO such as CLK-GCLK)
        #[arg(long)]
        arc: Vec<String>,
        /// Worker processes (default: the core count)
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
        /// Print the transients per cell, corner and job type, and run nothing
        #[arg(long)]
        count: bool,
    },
    /// Step and tolerance study: delays and slews at the grid corners on a ladder of transient settings
    Study {
        /// Flow file (TOML); the embedded CI flow when left out
        #[arg(long)]
        flow: Option<PathBuf>,
        /// Corner of the study
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
    },
    #[command(hide = true)]
    Worker {
        #[arg(long)]
        bench: Option<PathBuf>,
        #[arg(long)]
        log: Option<PathBuf>,
        #[arg(long)]
        version_only: bool,
    },
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match cli.command {
        Commands::Characterize { flow, cell, corner, arc, jobs, count } => {
            let options = ogrin::characterize::Options { flow, cells: cell, corners: corner, arcs: arc, jobs, count };
            ogrin::characterize::run(&options)
        }
        Commands::Study { flow, corner, jobs } => {
            let flow = ogrin::characterize::Flow::read(flow.as_deref())?;
            let text = ogrin::characterize::study::run(&flow, &corner, jobs, &std::env::current_dir()?)?;
            println!("{text}");
            Ok(())
        }
        Commands::Worker { bench, log, version_only } => {
            if version_only {
                println!("{}", ogrin::spice::worker::version_only()?);
                return Ok(());
            }
            let bench = bench.ok_or_else(|| anyhow::anyhow!("worker needs --bench"))?;
            let log = log.ok_or_else(|| anyhow::anyhow!("worker needs --log"))?;
            ogrin::spice::worker::run(&bench, &log)
        }
    }
}
