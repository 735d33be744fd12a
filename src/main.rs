use anyhow::Result;
use clap::{Args, Parser, Subcommand};
use std::path::PathBuf;

use lavfwatch::characterize::{characterize, verdict, Options};
use lavfwatch::diff;
use lavfwatch::simulate::plan::Estimator;
use lavfwatch::state::State;

#[derive(Parser)]
#[command(name = "lavfwatch", about = "LVF characterisation bench for the IHP SG13G2 standard cells")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

/// Options of a characterisation, shared by characterize and watch.
#[derive(Args)]
struct RunArgs {
    /// cells to characterise instead of the state's sample (for watch, the before state's)
    #[arg(long, num_args = 1..)]
    cells: Vec<String>,
    /// worker count, one ngspice process each (default: the number of cores)
    #[arg(long)]
    jobs: Option<usize>,
    /// runs a job at most
    #[arg(long, default_value_t = lavfwatch::simulate::job::MAX_RUNS_PER_JOB)]
    job_size: usize,
    /// build folder
    #[arg(long, default_value = "build")]
    build: PathBuf,
    /// leave out the timed path and the mapping
    #[arg(long)]
    no_paths: bool,
    /// simulate every run again; old results in BUILD/cache are not read
    #[arg(long)]
    no_cache: bool,
    /// estimator of the written sigma: sensitivity, cluster or doe
    #[arg(long, default_value = "sensitivity")]
    estimator: String,
}

impl RunArgs {
    fn options(self) -> Result<Options> {
        let mut options = Options::new(self.build);
        options.estimator = Estimator::from_name(&self.estimator)?;
        if options.estimator == Estimator::ClusterLiteral {
            anyhow::bail!("the literal cluster variant is reported by the study and writes no library; the estimators of the written sigma are sensitivity, cluster and doe");
        }
        options.cells = self.cells;
        if let Some(jobs) = self.jobs {
            options.jobs = jobs;
        }
        options.max_runs = self.job_size;
        options.skip_paths = self.no_paths;
        options.no_cache = self.no_cache;
        Ok(options)
    }
}

#[derive(Subcommand)]
enum Command {
    /// Characterise the state's cells, write LVF Liberty and check every sigma against Monte Carlo.
    Characterize {
        state: PathBuf,
        #[command(flatten)]
        run: RunArgs,
        /// take the sigma grids of this grid.json as they are instead of refining them
        #[arg(long)]
        sigma_grid: Option<PathBuf>,
    },
    /// Characterise two states with common random numbers, the after state on the before state's sigma grids.
    Watch {
        before: PathBuf,
        after: PathBuf,
        #[command(flatten)]
        run: RunArgs,
    },
    /// Gather the benchmarks of finished runs, given as NAME=RUN_FOLDER, into one file.
    Benchmark {
        #[arg(required = true)]
        runs: Vec<String>,
        #[arg(long, default_value = "report/benchmark.json")]
        out: PathBuf,
        /// keep the runs that OUT already holds, for runs whose folders are gone
        #[arg(long)]
        keep: bool,
    },
    /// Compare two characterised run folders entry by entry and write the diff report.
    Diff {
        before: PathBuf,
        after: PathBuf,
        /// report folder (default: BUILD/diffs/BEFORE_STATE-AFTER_STATE)
        #[arg(long)]
        out: Option<PathBuf>,
        /// build folder that holds diffs/
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// fail when any entry, pin capacitance or fingerprint figure moved
        #[arg(long)]
        expect_unmoved: bool,
    },
    /// Run every estimator at every tested point of a characterised state against Monte Carlo, and the 4000-sample tail point.
    Study {
        state: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// worker count, one ngspice process each (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// cells of the run folder to study (default: all of them)
        #[arg(long, num_args = 1..)]
        cells: Vec<String>,
        /// leave out the 4000 samples of the tail point
        #[arg(long)]
        no_tail_point: bool,
    },
    /// Time the chains in OpenSTA against ngspice, and map a design with Yosys, on a characterised state.
    Paths {
        state: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
}

fn main() {
    if let Err(error) = run() {
        eprintln!("lavfwatch: error: {:#}", error);
        std::process::exit(1);
    }
}

fn run() -> Result<()> {
    match Cli::parse().command {
        Command::Characterize { state, run, sigma_grid } => {
            let state = State::load(&state)?;
            let mut options = run.options()?;
            options.sigma_grid = sigma_grid;
            let report = characterize(&state, &options)?;
            verdict(&report, &options.pending)
        }
        Command::Watch { before, after, run } => {
            let before = State::load(&before)?;
            let after = State::load(&after)?;
            let options = run.options()?;
            let (before_dir, after_dir) = lavfwatch::characterize::watch(&before, &after, &options)?;
            let out = options.build.join("diffs").join(format!("{}-{}", before.name, after.name));
            let report = diff::diff_folders(&before_dir, &after_dir, &out)?;
            println!("{}", diff::summary_line(&report, &out));
            Ok(())
        }
        Command::Benchmark { runs, out, keep } => {
            let mut named = Vec::new();
            for run in &runs {
                let (name, folder) = run.split_once('=').ok_or_else(|| anyhow::anyhow!("'{}' is not NAME=RUN_FOLDER", run))?;
                named.push((name.to_string(), PathBuf::from(folder)));
            }
            // run folders lie outside the repository, so the record names the runs only
            let names: Vec<String> = named.iter().map(|(name, _)| format!("{}=RUN_FOLDER", name)).collect();
            let command = format!("lavfwatch benchmark {} --out {}{}", names.join(" "), out.display(), if keep { " --keep" } else { "" });
            let kept = if keep { Some(std::fs::read_to_string(&out).map_err(|error| anyhow::anyhow!("cannot read {} to keep its runs: {}", out.display(), error))?) } else { None };
            let text = lavfwatch::characterize::gather_benchmarks(&named, &command, kept.as_deref())?;
            if let Some(parent) = out.parent().filter(|parent| !parent.as_os_str().is_empty()) {
                std::fs::create_dir_all(parent)?;
            }
            lavfwatch::files::write_atomic(&out, &text)
        }
        Command::Diff { before, after, out, build, expect_unmoved } => {
            let out = match out {
                Some(out) => out,
                None => diff::default_out(&build, &diff::read_run(&before)?, &diff::read_run(&after)?),
            };
            let report = diff::diff_folders(&before, &after, &out)?;
            println!("{}", diff::summary_line(&report, &out));
            if expect_unmoved && report.anything_moved() {
                anyhow::bail!("{} and {} were expected to agree, and the report in {} lists what moved", before.display(), after.display(), out.display());
            }
            Ok(())
        }
        Command::Study { state, build, jobs, cells, no_tail_point } => {
            let state = State::load(&state)?;
            let defaults = Options::new(build.clone());
            let options = lavfwatch::study::StudyOptions { build, jobs: jobs.unwrap_or(defaults.jobs), max_runs: defaults.max_runs, cells, tail_point: !no_tail_point };
            let report = lavfwatch::study::study(&state, &options)?;
            for summary in &report.summaries {
                println!(
                    "{} {}: {} runs a point, {} runs, {} of {} items within the sigma bound, median error {:.3} ps, largest {:.3} ps, largest tail error {:.3} ps",
                    summary.cell, summary.estimator, summary.runs_a_point, summary.runs, summary.within_gate, summary.items, summary.median_error_ps, summary.largest_error.error_ps, summary.largest_tail.tail_error_ps
                );
            }
            println!("study of {} written to {}", state.name, state.run_dir(&options.build).join("study").display());
            Ok(())
        }
        Command::Paths { state, build } => {
            let state = State::load(&state)?;
            let run_dir = state.run_dir(&build);
            let _lock = lavfwatch::files::RunLock::take(&run_dir)?;
            let state = lavfwatch::kit::tree::prepare_kit(&state, &build)?;
            let report = lavfwatch::characterize::paths_on_run(&state, &run_dir)?;
            verdict(&report, std::path::Path::new("signoff/pending"))
        }
    }
}
