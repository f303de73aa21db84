use anyhow::Result;
use clap::{Args, Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(
    name = "ogrin",
    version,
    about = "Re-measures sky130_fd_sc_hd sequential cells with ngspice and writes Liberty"
)]
struct Cli {
    #[command(subcommand)]
    command: Commands,
}

// What a run covers: a flow, filtered to some of its cells and corners, on a number of workers.
#[derive(Args)]
struct Selection {
    /// Flow file (TOML); the embedded CI flow when left out
    #[arg(long)]
    flow: Option<PathBuf>,
    /// Only these cells (short or full names); repeat the option or separate names with commas
    #[arg(long, value_delimiter = ',', value_parser = trimmed)]
    cell: Vec<String>,
    /// Only these corners; repeat the option or separate names with commas
    #[arg(long, value_delimiter = ',', value_parser = trimmed)]
    corner: Vec<String>,
    /// Worker processes, at least 1 (default: the core count)
    #[arg(short = 'j', long, value_parser = workers)]
    jobs: Option<usize>,
}

#[derive(Subcommand)]
enum Commands {
    /// Characterise the cells and corners of a flow; writes one Liberty file a library and corner,
    /// build/liberty/NAME__CORNER.lib, and the run's record, worker logs and table logs in
    /// build/runs/RUN/. A run filtered by --cell or --arc rewrites only what it measured and keeps the
    /// rest of each library as it was.
    Characterize {
        #[command(flatten)]
        selection: Selection,
        /// Only these arcs (delay, setup, hold, pulse, capacitance, leakage, or FROM-TO such as CLK-GCLK);
        /// repeat the option or separate names with commas
        #[arg(long, value_delimiter = ',', value_parser = trimmed)]
        arc: Vec<String>,
        /// Print the transients per cell, corner and job type, and run nothing
        #[arg(long)]
        count: bool,
        /// Measure delay, slew, capacitance and leakage only, into the screening library
        /// build/screen/NAME__CORNER.lib; build/liberty is left alone
        #[arg(long, conflicts_with = "arc")]
        screen: bool,
    },
    /// Compare the shipped tables and groups of each clock gate, latch and scan cell with Ogrin's own
    /// measurements; writes build/audit/CORNER/ (entries.csv, findings.csv, report.md,
    /// histograms.svg) and build/audit/summary.md. An audit of some cells replaces only those cells
    /// in each corner's record and keeps the rest
    Audit {
        #[command(flatten)]
        selection: Selection,
        /// Print the estimated transients per cell and corner, and run nothing
        #[arg(long)]
        count: bool,
    },
    /// Check signoff/pending against the flow's written libraries: no accuracy gate listed, every
    /// table the cell description derives in its library or on the library's left-out list
    /// (build/liberty/NAME__CORNER.left_out.txt), every part left out listed and nothing listed that a
    /// library holds, every run a library names finished, every fixed case agreeing or listed, and
    /// the cache within 100 MB; prints the list
    Pending {
        /// Flow file (TOML) whose corners the run covered; the embedded CI flow when left out
        #[arg(long)]
        flow: Option<PathBuf>,
        /// The pending list to check and print
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Result cache whose size is held to 100 MB
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
        /// Points where an independent bench disagreed, judged on the written libraries (default: the
        /// files the flow's `cases` names)
        #[arg(long)]
        cases: Vec<PathBuf>,
    },
    /// Step and tolerance study: delays and slews at the grid corners on a ladder of transient
    /// settings; prints the table and writes it to build/runs/RUN/study.md
    Study {
        /// Flow file (TOML); the embedded CI flow when left out
        #[arg(long)]
        flow: Option<PathBuf>,
        /// Corner of the study
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// Worker processes, at least 1 (default: the core count)
        #[arg(short = 'j', long, value_parser = workers)]
        jobs: Option<usize>,
    },
    /// Map a small design of latches and a clock gate with Yosys onto the written libraries; writes
    /// build/map/CORNER/ (map.ys, map.log) and build/map/summary.md
    Map {
        /// Flow file (TOML); the embedded CI flow when left out
        #[arg(long)]
        flow: Option<PathBuf>,
    },
    /// Choose from the screening sign-off's kit medians which corners of the full flow are refined
    /// and signed off, and which are left out
    Full {
        #[command(subcommand)]
        action: Full,
    },
    /// Record a sign-off made outside CI: each corner's cells with the runs that wrote them, the
    /// sign-off at that corner and the costs; refuses a library whose cells come from several commits
    /// or that lacks a table its left-out list does not name
    Record {
        /// Flow file (TOML) of the library
        #[arg(long, default_value = "flows/scan.toml")]
        flow: PathBuf,
        /// Sign-off configuration whose report is recorded
        #[arg(long, default_value = "signoff/ogrin_scan.toml")]
        config: PathBuf,
        /// Report to write
        #[arg(long, default_value = "reports/scan.md")]
        out: PathBuf,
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

#[derive(Subcommand)]
enum Full {
    /// Write signoff/NAME-screen.toml and signoff/NAME-full.toml for each library of the flow, the
    /// second with a library file at each refined corner and none at a corner left out or undecided,
    /// and print the pending rows of the corners that read no library
    Configs {
        /// Flow file (TOML)
        #[arg(long, default_value = "flows/full.toml")]
        flow: PathBuf,
    },
    /// Write reports/full.md: each library and corner with its screening median, the audit's median,
    /// choice, runs, sign-off verdict, left-out tables and costs
    Report {
        /// Flow file (TOML)
        #[arg(long, default_value = "flows/full.toml")]
        flow: PathBuf,
    },
}

// "a, b" names a and b.
fn trimmed(text: &str) -> Result<String, String> {
    Ok(text.trim().to_string())
}

fn workers(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("at least one worker is needed".to_string()),
        Ok(count) => Ok(count),
        Err(error) => Err(error.to_string()),
    }
}

// An error ends the command with its message and causes, never a trace: RUST_BACKTRACE may be set for
// ngspice's sake, and anyhow would print one under every user error.
fn main() -> std::process::ExitCode {
    match command(Cli::parse()) {
        Ok(()) => std::process::ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("error: {error:#}");
            std::process::ExitCode::FAILURE
        }
    }
}

fn command(cli: Cli) -> Result<()> {
    match cli.command {
        Commands::Characterize {
            selection:
                Selection {
                    flow,
                    cell,
                    corner,
                    jobs,
                },
            arc,
            count,
            screen,
        } => {
            let options = ogrin::characterize::Options {
                flow,
                cells: cell,
                corners: corner,
                arcs: arc,
                jobs,
                count,
                screen,
            };
            ogrin::characterize::run(&options)
        }
        Commands::Audit {
            selection:
                Selection {
                    flow,
                    cell,
                    corner,
                    jobs,
                },
            count,
        } => ogrin::audit::run(&ogrin::audit::Options {
            flow,
            cells: cell,
            corners: corner,
            jobs,
            count,
        }),
        Commands::Pending {
            flow,
            pending,
            cache,
            cases,
        } => {
            let flow = ogrin::characterize::Flow::read(flow.as_deref())?;
            let cases = if cases.is_empty() {
                flow.cases.clone()
            } else {
                cases
            };
            ogrin::pending::run(
                &std::env::current_dir()?,
                &pending,
                &cache,
                &flow.parts(),
                &ogrin::cells::Description::for_kit(&flow.kit)?,
                &cases,
                flow.cache_limit_mb.map(|megabytes| megabytes * 1_000_000),
            )
        }
        Commands::Study { flow, corner, jobs } => {
            let flow = ogrin::characterize::Flow::read(flow.as_deref())?;
            let text =
                ogrin::characterize::study::run(&flow, &corner, jobs, &std::env::current_dir()?)?;
            println!("{text}");
            Ok(())
        }
        Commands::Map { flow } => ogrin::map::run(flow.as_deref()),
        Commands::Full {
            action: Full::Configs { flow },
        } => ogrin::full::configs(&std::env::current_dir()?, &flow),
        Commands::Full {
            action: Full::Report { flow },
        } => ogrin::full::report(&std::env::current_dir()?, &flow),
        Commands::Record { flow, config, out } => {
            ogrin::record::record(&std::env::current_dir()?, &flow, &config, &out)
        }
        Commands::Worker {
            bench,
            log,
            version_only,
        } => {
            // The coordinator quotes this answer, so an error goes out as one plain line.
            if version_only {
                match ogrin::spice::worker::version_only() {
                    Ok(version) => println!("{version}"),
                    Err(error) => {
                        eprintln!("{error:#}");
                        std::process::exit(1);
                    }
                }
                return Ok(());
            }
            let bench = bench.ok_or_else(|| anyhow::anyhow!("worker needs --bench"))?;
            let log = log.ok_or_else(|| anyhow::anyhow!("worker needs --log"))?;
            ogrin::spice::worker::run(&bench, &log)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parser_refuses_no_workers_and_splits_lists() {
        assert!(Cli::try_parse_from(["ogrin", "characterize", "-j", "0"]).is_err());
        assert!(Cli::try_parse_from(["ogrin", "audit", "-j", "0"]).is_err());
        assert!(Cli::try_parse_from(["ogrin", "study", "-j", "x"]).is_err());
        let Commands::Characterize { selection, arc, .. } = Cli::try_parse_from([
            "ogrin",
            "characterize",
            "-j",
            "1",
            "--cell",
            "dlclkp_1, clkinv_1",
            "--cell",
            " dlxtp_1",
            "--arc",
            "CLK-GCLK ,setup",
            "--corner",
            "tt_025C_1v80 , ff_n40C_1v95",
        ])
        .unwrap()
        .command
        else {
            panic!("not a characterize command");
        };
        assert_eq!(selection.cell, ["dlclkp_1", "clkinv_1", "dlxtp_1"]);
        assert_eq!(arc, ["CLK-GCLK", "setup"]);
        assert_eq!(selection.corner, ["tt_025C_1v80", "ff_n40C_1v95"]);
        assert_eq!(selection.jobs, Some(1));

        assert!(
            Cli::try_parse_from(["ogrin", "characterize", "--screen", "--arc", "delay"]).is_err()
        );
        let Commands::Characterize { screen, arc, .. } =
            Cli::try_parse_from(["ogrin", "characterize", "--screen", "--cell", "clkinv_1"])
                .unwrap()
                .command
        else {
            panic!("not a characterize command");
        };
        assert!(screen && arc.is_empty());
    }
}
